"""Clean-up of netlists that xschem writes from the kit's symbols."""

import re

# the kit's inductor symbols append m=, and our inductor subcircuits take no multiplier
NO_MULTIPLIER = ("inductor", "inductor3")
MULTIPLIER = re.compile(r"\s+m\s*=\s*(\S+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def drop_multiplier(text: str, models: tuple[str, ...] = NO_MULTIPLIER) -> str:
    """Remove m=1 from every instance of the given subcircuits; any other m is an error, never dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][:1].upper() == "X" and any(field.lower() in models for field in fields[1:]):
            found = MULTIPLIER.findall(line)
            if len(found) > 1 or (found and found[0] not in ("1", "1.0")):
                raise NetlistError(f"line {number}: {fields[0]} has m={','.join(found)}; repeat the instance instead")
            line = MULTIPLIER.sub("", line)
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
