"""Header of a value change dump."""

import re

KINDS = ("wire", "reg", "logic")


def scope_variables(header, scope, kinds=KINDS):
    """{code: (name, width, lsb)} of every variable of these kinds declared directly in one scope.

    The scope is the path of module instances from the top, joined by slashes.
    """
    path, variables = [], {}
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, fields = token.group(1), token.group(2).split()
        if kind == "scope":
            path.append(fields[1])
        elif kind == "upscope":
            path.pop()
        elif "/".join(path) == scope and fields[0] in kinds:
            width, code, name = int(fields[1]), fields[2], fields[3]
            lsb = 0
            if width > 1 and len(fields) > 4:
                lsb = min(int(x) for x in re.findall(r"-?\d+", fields[4]))
            variables[code] = (name, width, lsb)
    return variables
