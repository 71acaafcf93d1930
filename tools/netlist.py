"""Reading of SPICE netlists"""


def subckt_elements(path, name):
    """Word lists of the element lines of subcircuit name, comments left out."""
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == name
            elif keyword.startswith(".ends"):
                inside = False
            elif inside:
                yield words
