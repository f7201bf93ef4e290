# ------------------------------------------------------------------
# wrdata.py   reader for ngspice wrdata output
# ------------------------------------------------------------------


def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames.

    The first column is returned as "scale" whatever ngspice named it.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = ["scale"] + lines[0][1:]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise ValueError(f"{path}: repeated column names")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns
