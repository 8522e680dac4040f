# Track geometry


def tracks(template, width):
    """x of every li1 track inside a cell."""
    return list(range(template.track_x_origin, width, template.track_x_pitch))


def nearest_track(template, x):
    steps = round((x - template.track_x_origin) / template.track_x_pitch)
    return template.track_x_origin + steps * template.track_x_pitch


def landing(template, x, y):
    """Room for an mcon centred on a track crossing, widened to the 0.01 um grid."""
    half = template.cut // 2
    return (x - half - 1, y - half - 1, x + half + 1, y + half + 1)


def cover(*boxes):
    return (
        min(box[0] for box in boxes),
        min(box[1] for box in boxes),
        max(box[2] for box in boxes),
        max(box[3] for box in boxes),
    )
