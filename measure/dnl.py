# ----------------------------------------------------------------------------
# dnl.py : code histogram and DNL of the flash quantizer
# ----------------------------------------------------------------------------

from pathlib import Path

LEVELS = 16

# a bit between these fractions of the supply is neither high nor low
LOW_FRACTION  = 0.2
HIGH_FRACTION = 0.8


def read_table(path):
    """Column names and numeric rows of an ngspice wrdata file written with wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names, rows = lines[0], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    return names, rows


def thermometer_codes(names, rows, after, bits=LEVELS - 1):
    """The count of high t bits in each row whose time is later than after."""
    column = {name.lower(): index for index, name in enumerate(names)}
    missing = [name for name in ["time", "vddd", *(f"t{j}" for j in range(bits))] if name not in column]
    if missing:
        raise ValueError(f"missing columns: {', '.join(missing)}")

    codes = []
    for row in rows:
        if row[column["time"]] <= after:
            continue
        supply = row[column["vddd"]]
        code = 0
        for j in range(bits):
            level = row[column[f"t{j}"]] / supply
            if LOW_FRACTION < level < HIGH_FRACTION:
                raise ValueError(f"t{j} at {level:.2f} of the supply at {row[column['time']]:.4g} s")
            code += level >= HIGH_FRACTION
        codes.append(code)
    return codes


def histogram(codes, levels=LEVELS):
    counts = [0] * levels
    for code in codes:
        if not 0 <= code < levels:
            raise ValueError(f"code {code} outside 0..{levels - 1}")
        counts[code] += 1
    return counts


def dnl(counts):
    """DNL in LSB of the inner codes 1 .. n-2, against their mean hit count."""
    inner = counts[1:-1]
    mean = sum(inner) / len(inner)
    if mean == 0:
        raise ValueError("no hits on the inner codes")
    return [hits / mean - 1 for hits in inner]


def worst_dnl(counts):
    return max(abs(value) for value in dnl(counts))


def threshold_dnl(thresholds):
    """DNL of the inner codes from ascending comparator thresholds, in LSB.

    Code k (1 .. n-1) spans thresholds k-1 to k; the LSB is the mean span,
    so the end points set the scale. Thresholds out of order give negative
    spans and fail the check of the caller, not here.
    """
    values = [float(x) for x in thresholds]
    if len(values) < 3:
        raise ValueError("need at least three thresholds")
    spans = [b - a for a, b in zip(values, values[1:])]
    lsb = sum(spans) / len(spans)
    if lsb <= 0:
        raise ValueError("thresholds do not ascend from first to last")
    return [span / lsb - 1.0 for span in spans]

