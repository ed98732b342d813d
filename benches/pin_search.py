"""Search of a pin code on a monotone test, as a tester runs it."""

TRIM_LOW = -31
TRIM_HIGH = 32


class SearchError(Exception):
    """Decisions that no lower-bound search could have produced."""


def first_passing(test, low, high):
    """Lowest value in low..high-1 for which test holds, or high when none does.

    test must fail below some value and pass from it on. The middle is rounded down, as the
    tester's arithmetic shift does, so negative ranges search the same way.
    """
    if low > high:
        raise SearchError(f"empty range {low} to {high}")
    while low < high:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle + 1
    return low


def trim_pins(setting):
    """TRIM code of a signed setting: T5 low and magnitude for 0 to 31, T5 high for -1 to -31."""
    if not TRIM_LOW <= setting <= TRIM_HIGH - 1:
        raise SearchError(f"trim setting {setting} outside -31 to 31")
    return setting if setting >= 0 else 32 - setting


def trim_setting(code):
    """Signed setting of a TRIM code 0 to 63; codes 0 and 32 are both zero."""
    if not 0 <= code <= 63:
        raise SearchError(f"trim code {code} outside 0 to 63")
    return -(code & 31) if code & 32 else code


def replay(steps, low=TRIM_LOW, high=TRIM_HIGH):
    """Result of a recorded search, given as (setting tried, decision) pairs in order.

    Every setting must be the one that the lower-bound search asks for next, every decision 0 or
    1, and the search must end with the last pair.
    """
    remaining = list(steps)

    def recorded(middle):
        if not remaining:
            raise SearchError(f"the record ends before setting {middle} was decided")
        setting, decision = remaining.pop(0)
        if setting != middle:
            raise SearchError(f"setting {setting} tried where the search asks for {middle}")
        if decision not in (0, 1):
            raise SearchError(f"decision {decision!r} at setting {setting} is not 0 or 1")
        return decision == 1

    result = first_passing(recorded, low, high)
    if remaining:
        raise SearchError(f"{len(remaining)} decisions recorded after the search ended")
    return result
