import math
import tomllib
from pathlib import Path

from measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "span.toml"


def spec_rows(config=CONFIG, root=ROOT):
    # the configuration's own rows and those of the locked limits file that it includes
    config = Path(config)
    try:
        with open(config, "rb") as stream:
            top = tomllib.load(stream)
        rows = list(top.get("spec", []))
        if "include" in top:
            with open(Path(root) / top["include"], "rb") as stream:
                rows += tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{config}: {error}") from None
    return rows


def figure_rows(rows, figure):
    # rows on a statistic over samples do not judge one run
    found = [row for row in rows if row.get("figure") == figure and "statistic" not in row]
    for row in found:
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"row {row.get('name')} of {figure} has neither min nor max")
    return found


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return f"{text} {row['unit']}" if row.get("unit") else text


def judged_at(row, corner):
    return corner in row.get("corners", [corner])


def verdict(row, value):
    if not math.isfinite(value):
        raise MeasurementError(f"row {row.get('name')}: the figure is {value}")
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if met else "missed"


def binding_miss(row, value):
    return not row.get("stretch", False) and verdict(row, value) == "missed"
