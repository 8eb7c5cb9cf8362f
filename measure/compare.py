"""A short form's figure against its second simulation: the tolerance on the optimistic side."""

from measure import methods

# the held-output method against the full 50 ohm bench, either way
LIMIT_DB = 0.5
# how far each short form may err on the optimistic side of its long form, in the difference's unit
TOLERANCE = {"pin_dbm": 0.5, "startup_us": 5.0, "ripple_mv": 10.0, "vout_max_v": 0.01}
UNIT = {"pin_dbm": "dB", "startup_us": "%", "ripple_mv": "%", "vout_max_v": "V"}


def difference(figure, short, long):
    """How far the short form lies below the long form, negative where it is optimistic.

    Every row of the rectifier is a maximum, so a short form that reads lower than its long form
    errs on the optimistic side. Power and voltage differ in dB and V, times in % of the long form.
    """
    if figure not in UNIT:
        raise methods.NoFigure(f"no tolerance for {figure}")
    if UNIT[figure] == "%":
        if long <= 0:
            raise methods.NoFigure(f"a long form of {long:g} for {figure}")
        return 100 * (short / long - 1)
    return short - long


def verdict(figure, short, long):
    """Whether the short form agrees with the long form within its tolerance on the optimistic side."""
    found = difference(figure, short, long)
    if found < -TOLERANCE[figure]:
        return found, "optimistic beyond the tolerance"
    if found < 0:
        return found, "optimistic within the tolerance"
    return found, "on the safe side"
