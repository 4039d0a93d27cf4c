def figures(text):
    """The figures a post script printed, as {name: value}, from its "name = number" lines."""
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found
