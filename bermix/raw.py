import numpy as np


def read_raw(path):
    """One plot of an ngspice binary raw file, as a dict of real numpy vectors."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:split].decode("latin-1").splitlines()
    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            reading_names = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading_names = True
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plot, expected real")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    body = np.frombuffer(data[split + len(marker):], dtype="<f8")
    if body.size != count * points:
        raise ValueError(f"{path}: {body.size} values, expected {count * points} (truncated)")
    table = body.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[bare] = table[:, index]
    return vectors
