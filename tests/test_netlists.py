"""Every bench reaches the loop through himsa or himsa_core, never through a copy of it."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"bias", "divider", "gain_stage", "highpass", "buffer", "clamp"}


def subckt(path, name):
    text = (ROOT / path).read_text()
    match = re.search(rf"(?ims)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"{path}: no subckt {name}"
    ports = match[1].split()
    instances = {}
    for line in match[2].split("\n"):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        instances[fields[0].lower()] = fields[1:]
    return ports, instances


def test_top_level_is_the_core_with_its_points_joined():
    ports, top = subckt("cells/himsa.spice", "himsa")
    core_ports, _ = subckt("cells/himsa.spice", "himsa_core")
    assert list(top) == ["xcore"]
    wiring = top["xcore"]
    assert wiring[-1] == "himsa_core"
    joined = dict(zip(core_ports, wiring[:-1]))
    for port in ports:
        assert joined[port] == port
    assert joined["RET"] == joined["FWD"] and joined["RET"] not in ports
    assert joined["FB1"] == joined["INN1"] and joined["FB2"] == joined["INN2"]
    assert len({joined["RET"], joined["FB1"], joined["FB2"]}) == 3


def test_core_opens_each_point_between_its_blocks():
    _, core = subckt("cells/himsa.spice", "himsa_core")
    assert core["xdivider"][1] == "RET" and core["xstage1"][0] == "FWD"
    assert core["xstage1"][1:4:2] == ["INN1", "FB1"]
    assert core["xstage2"][1:4:2] == ["INN2", "FB2"]


def test_no_bench_copies_the_loop():
    """A bench subcircuit may add a source impedance, never a gain stage or the buffer."""
    for deck in sorted((ROOT / "bench").glob("*.spice")):
        text = deck.read_text()
        for body in re.findall(r"(?ims)^\.subckt .*?^\.ends", text):
            used = {line.split()[-1].lower() for line in body.splitlines()[1:-1]
                    if line[:1] in "xX" and "=" not in line.split()[-1]}
            assert not used & {"gain_stage", "gain_stage_ota", "gain_stage_trim", "highpass", "buffer"}, deck.name
