"""What signoff hands a command bench: its header, netlist and run folder."""
import os
import sys
from pathlib import Path


def environment(name):
    """Header, netlist and run folder of a command bench; exits with the bench's name if one is missing."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{name}: {missing} is not set; run it as a bench of signoff")
