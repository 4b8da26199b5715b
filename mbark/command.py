# command: a command bench's settings from signoff's environment

import os

from mbark.residue import MeasurementError


def setting(name, error=MeasurementError):
    """One setting; an unset or empty one raises error."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set")
    return value


def number(name, error=MeasurementError):
    """One numeric setting; an unset or unreadable one raises error."""
    value = setting(name, error)
    try:
        return float(value)
    except ValueError:
        raise error(f"unreadable setting: {name} = {value!r}") from None


def files(error=MeasurementError, needed=()):
    """Run folder, kit header and cell netlist; the header, the netlist and each needed file must exist."""
    folder = setting("SIGNOFF_DIR", error)
    header = setting("SIGNOFF_HEADER", error)
    netlist = setting("SIGNOFF_NETLIST", error)
    for path in (header, netlist, *needed):
        if not os.path.isfile(path):
            raise error(f"no file {path}")
    return folder, header, netlist
