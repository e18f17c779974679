"""The "row NAME VALUE ..." lines that the review decks print, keyed by one of their fields."""


def read_rows(path, key):
    rows = {}
    for line in open(path):
        if line.startswith("row "):
            fields = line.split()[1:]
            values = dict(zip(fields[0::2], fields[1::2]))
            rows.setdefault(values[key], {}).update(values)
    return rows
