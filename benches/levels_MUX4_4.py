# Levels bench of MUX4_4, written as levels_MUX4_4.sp beside this script
#
# The bench changes one input at a time along an Euler circuit of the six-input cube,
# so that each of the 64 vectors is settled and then left by each of its six
# single-input changes: 384 steps, every change in both directions.

from pathlib import Path

INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1"]
SOURCES = {"A0": "Vdata0", "A1": "Vdata1", "A2": "Vdata2", "A3": "Vdata3", "S0": "Vselect0", "S1": "Vselect1"}

# A step holds the 2.0 ns settle limit after the input's 50% point and then the 1 ns
# window of the static current. Halving the largest time step of 40 ps moves no figure
# of a step by 0.5% of its limit; 80 ps puts an ideal cell's settle times 2.3% off.
STEP_NS = 4
MAX_STEP_PS = 40
WIDTH = 88


def output(vector):
    """X for a vector whose bit i is INPUTS[i]."""
    bit = [(vector >> index) & 1 for index in range(len(INPUTS))]
    data = bit[INPUTS.index("S1")] * 2 + bit[INPUTS.index("S0")]
    return bit[data]


def circuit():
    """The inputs changed along an Euler circuit of the cube's directed edges, from 0."""
    untried = {vector: list(range(len(INPUTS))) for vector in range(2 ** len(INPUTS))}
    path, stack = [], [(0, None)]
    while stack:
        vector, changed = stack[-1]
        if untried[vector]:
            index = untried[vector].pop(0)
            stack.append((vector ^ (1 << index), index))
        else:
            stack.pop()
            if changed is not None:
                path.append(changed)
    path.reverse()
    return path


def wrapped(head, words):
    """head followed by words, continued over lines of at most WIDTH characters."""
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > WIDTH:
            lines.append(line)
            line = f"+ {word}"
        else:
            line = f"{line} {word}"
    lines.append(line)
    return "\n".join(lines)


def source(name, changes):
    """A pwl source that starts low and toggles at the given step numbers."""
    points, level = ["0 0"], 0
    for number in changes:
        at = f"1n+{number}*step"
        high, low = "{vdd}", "0"
        old, new = (low, high) if level == 0 else (high, low)
        points.append(f"{{{at}}} {old} {{{at}+ramp}} {new}")
        level ^= 1
    points[-1] += ")"
    return wrapped(f"{SOURCES[name]} {name.lower()} 0 pwl({points[0]}", points[1:])


def deck():
    # Walk the circuit
    path = circuit()
    assert len(path) == len(INPUTS) * 2 ** len(INPUTS)
    vector, expected = 0, []
    changes = {name: [] for name in INPUTS}
    for number, index in enumerate(path):
        vector ^= 1 << index
        expected.append(str(output(vector)))
        changes[INPUTS[index]].append(number)
    assert vector == 0
    stop = f"{1 + len(path) * STEP_NS}n"
    sources = "\n".join(source(name, changes[name]) for name in INPUTS)

    # Keep each list on one line, where tests/test_benches.py reads it
    levels = " ".join(["compose expected values"] + expected)
    inputs = " ".join(["foreach input"] + [INPUTS[index].lower() for index in path])

    return f"""* levels_MUX4_4 bench
* Written by benches/levels_MUX4_4.py; change the script and run it again.

* feed and load the cell
Vsupply vpwr 0 {{vdd}}
Cload x 0 80f

* Step one input at a time along an Euler circuit of the input cube, from every input
* low, so that each of the 64 vectors is settled and then left by each of its six
* single-input changes, each change in both directions. Steps of {STEP_NS} ns hold the 2.0 ns
* settle limit after the input's 50% point, 0.9 ns to spare and a last 1 ns where the
* static current is read. An output still moving at the step's end, or drifting out of
* its band within the step, fails its level there.
.param step={STEP_NS}n
.param ramp={{100p/0.6}}
{sources}

X1 a0 a1 a2 a3 s0 s1 0 0 vpwr vpwr x MUX4_4

.control
* Halving the largest time step of {MAX_STEP_PS} ps moves no figure by 0.5% of its limit.
tran 1p {stop} 0 {MAX_STEP_PS}p
let supply = v(vpwr)[0]
let half = supply/2
let low_band = supply/10
let high_band = supply*9/10
let step = {STEP_NS}n

* list the level that X must reach in each step
{levels}

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* walk the steps, naming the input that changes in each
let index = 0
{inputs}
  let start = 1n + index*step
  let stop = start + step
  let quiet = stop - 1n
  let high = expected[index] > 0

  * measure the step
  let input_time = -1
  meas tran input_time when v($input)=$&half cross=1 from=$&start to=$&stop > /dev/null
  meas tran output_end find v(x) at=$&stop > /dev/null
  meas tran current avg i(vsupply) from=$&quiet to=$&stop > /dev/null
  let level = 100*abs(output_end - expected[index]*supply)/supply
  let static = -current*1e6

  * An output that ends outside its band never settled within the step, and one
  * that never left its band settled at once.
  if level < 10
    let output_time = -1
    if high
      meas tran output_time when v(x)=$&high_band rise=last from=$&start to=$&stop > /dev/null
    else
      meas tran output_time when v(x)=$&low_band fall=last from=$&start to=$&stop > /dev/null
    end
    let settle = (output_time - input_time)*1e9
    if settle < 0
      let settle = 0
    end
  else
    let settle = (stop - input_time)*1e9
  end

  * print the step
  if input_time > 0
    echo "level_pct = $&level"
    echo "settle_ns = $&settle"
    echo "static_ua = $&static"
  else
    echo "Error: $input did not change in step $&index"
    quit 1
  end
  let index = index + 1
end
.endc

.end
"""


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck(), encoding="utf-8")
