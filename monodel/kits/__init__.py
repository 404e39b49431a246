"""Process kits known to Monodel."""

from monodel.kits import ihp_sg13g2

KITS = {ihp_sg13g2.NAME: ihp_sg13g2}


def get(name):
    """Return the kit module called name."""
    if name not in KITS:
        raise KeyError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    return KITS[name]
