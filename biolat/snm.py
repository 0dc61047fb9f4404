"""Read static noise margin from the butterfly that the snm bench writes."""

from biolat import measure
from biolat.postrun import report


def figures(folder):
    curves = measure.read_columns(folder / "butterfly.txt")
    try:
        sweep, left, right = (curves[name] for name in ("v-sweep", "v(out_left)", "v(out_right)"))
    except KeyError as missing:
        raise measure.MeasureError(f"butterfly.txt has no column {missing}") from None
    upper, lower = measure.square_lobes(sweep, left, right)
    return {
        "read_snm_mv": 1e3 * min(upper, lower),
        "lobe_upper_mv": 1e3 * upper,
        "lobe_lower_mv": 1e3 * lower,
    }


if __name__ == "__main__":
    report(figures)
