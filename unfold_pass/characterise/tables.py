# Table indices, probe points and simulation windows


POINTS = 7
SLEW_LOW_NS = 0.01
SLEW_HIGH_NS = 1.5
LOAD_LOW_PF = 0.0005
LOAD_OVER_RATED = 4
RATED_SLEW_NS = 0.1
# Slew is measured from 20% to 80%, so the full ramp takes slew / 0.6
SLEW_SHARE = 0.6
DIGITS = 4
# Corners and centre of the table, as (slew index, load index)
PROBES = ((0, 0), (0, POINTS - 1), (POINTS - 1, 0), (POINTS - 1, POINTS - 1), (POINTS // 2, POINTS // 2))
CORNERS = PROBES[:4]
# Time after the input edge for the output and every inner node to settle, in ns:
# a fixed part and a part per rated load of output capacitance
SETTLE_NS = 0.7
SETTLE_PER_RATED_NS = 0.8
# Each run's largest time step is a share of the slower of its input ramp and its load's part
# of the settling time, within a floor and the session's cap
EDGE_STEPS = 10
STEP_FLOOR_PS = 2.0


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def geometric(low, high, count=POINTS):
    return [rounded(low * (high / low) ** (index / (count - 1))) for index in range(count)]


def slew_index():
    return geometric(SLEW_LOW_NS, SLEW_HIGH_NS)


def load_index(rated_pf):
    """Loads from 0.5 fF to four times the rated load, in pF."""
    if not LOAD_LOW_PF < rated_pf:
        raise ValueError(f"rated load {rated_pf:g} pF is not above the table's first load of {LOAD_LOW_PF:g} pF")
    return geometric(LOAD_LOW_PF, LOAD_OVER_RATED * rated_pf)


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


def load_settle_ns(load_pf, rated_pf):
    return SETTLE_PER_RATED_NS * load_pf / rated_pf


def step_ps(slew_ns, load_pf, rated_pf, largest_ps):
    """Largest time step of a run in ps, at least STEP_FLOOR_PS and at most largest_ps."""
    edge_ns = max(ramp_ns(slew_ns), load_settle_ns(load_pf, rated_pf))
    return min(largest_ps, max(STEP_FLOOR_PS, rounded(edge_ns * 1e3 / EDGE_STEPS)))


def window_ns(slew_ns, load_pf, rated_pf, stretch=1.0):
    """Length of each edge's window: the input ramp and the settling after it, that stretched."""
    return ramp_ns(slew_ns) + stretch * (SETTLE_NS + load_settle_ns(load_pf, rated_pf))
