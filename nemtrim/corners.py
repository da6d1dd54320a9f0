"""Worst-case pick over corners"""


def worst(results, minimum=None, maximum=None):
    """Return (corner, value) of the worst result against a lower or an upper limit.

    With a lower limit the least value is worst, with an upper limit the greatest; with both,
    the one nearest to or furthest past either limit.
    """
    if not results:
        raise ValueError("no corner results")
    if minimum is None and maximum is None:
        raise ValueError("a worst case needs a limit")

    def margin(item):
        value = item[1]
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    return min(results.items(), key=margin)
