"""Rendered netlist and bench checks."""

from obelisk_gauge import netlist


def _instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]


def test_cell_ports_and_bulks(sizing):
    text = netlist.render_cell(sizing)
    subckt = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    print("ports:", " ".join(subckt[2:]))
    assert subckt[2:] == list(netlist.PORTS)

    # Check bulk ties of the branch PMOS and the 1.8 V input PMOS
    devices = {words[0]: words for words in _instances(text, "x")}
    assert devices["XMPR"][3:5] == ["VDD_REF", "VDD_REF"]
    assert devices["XMPD"][3:5] == ["VDD_DUT", "VDD_DUT"]
    for name in ("XMSPIP", "XMSNIP"):
        assert devices[name][4] == "VDDL", f"{name} bulk is {devices[name][4]}, not VDDL"
    print(f"{len(devices)} devices, bulks as drawn")


def test_cell_has_no_multiplier_and_areas_in_square_microns(sizing):
    text = netlist.render_cell(sizing)
    for words in _instances(text, "x"):
        params = dict(word.split("=") for word in words[6:])
        assert "m" not in params, f"{words[0]} carries m="
        assert 0.01 < float(params["ad"]) < 100, f"{words[0]} ad={params['ad']} is not in um2"
        assert 0.1 < float(params["pd"]) < 100, f"{words[0]} pd={params['pd']} is not in um"
    print("no m= and every area in um2")


def test_offset_pairs_have_own_reference_nodes(sizing):
    text = netlist.render_offset(sizing)
    pairs = _instances(text, "xpair_")
    ref_nodes = [words[9] for words in pairs]
    print("REF nodes:", " ".join(ref_nodes))
    assert len(pairs) == 4
    assert len(set(ref_nodes)) == len(ref_nodes)

    # Only the lead pair loads its REF node
    for node in ref_nodes:
        users = [line for line in text.splitlines()
                 if node in line.split()[1:3] and not line.lower().startswith("xpair_")]
        expected = 1 if node == "ref_lead" else 0
        assert len(users) == expected, f"{node} is loaded by {users}"
