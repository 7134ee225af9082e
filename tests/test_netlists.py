"""Consistency of the generated netlists, the sequences and the unit-mirror testbench."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def generate(script, target):
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(target)], cwd=ROOT, check=True)


def test_array_is_generated(tmp_path):
    generate("gen_array.py", tmp_path / "array.spice")
    assert (tmp_path / "array.spice").read_text() == (ROOT / "ip/miyodac_array.spice").read_text()


def test_hierarchy_is_generated(tmp_path):
    generate("gen_core.py", tmp_path)
    for name in ("miyodac_core.spice", "miyodac.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "ip" / name).read_text()


def test_sequences_are_generated(tmp_path):
    generate("gen_vectors.py", tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases" / name).read_text()


def device_sizes(text):
    return re.findall(r"sg13_lv_nmos (w=\S+ l=\S+)", text)


def test_array_has_one_instance_per_unit():
    sizes = device_sizes((ROOT / "ip/miyodac_array.spice").read_text())
    units = 15 * 16 + 8 + 4 + 2 + 1 + 51
    assert len(sizes) == 2 * units
    assert len(set(sizes)) == 2


def test_mirror_uses_the_array_devices():
    array = (ROOT / "ip/miyodac_array.spice").read_text()
    mirror = (ROOT / "benches/mirror.sp").read_text()
    source = re.search(r"^xsref_0 .* sg13_lv_nmos (w=\S+ l=\S+)", array, re.M).group(1)
    cascode = re.search(r"^xcref_0 .* sg13_lv_nmos (w=\S+ l=\S+)", array, re.M).group(1)
    assert re.search(rf"^xsin .* {re.escape(source)}$", mirror, re.M)
    assert re.search(rf"^xsout .* {re.escape(source)}$", mirror, re.M)
    assert re.search(rf"^xcin .* {re.escape(cascode)}$", mirror, re.M)
    assert re.search(rf"^xcout .* {re.escape(cascode)}$", mirror, re.M)


def test_no_multiplier_on_own_subcircuits():
    files = list((ROOT / "ip").glob("*.spice")) + list((ROOT / "benches").glob("*.sp*"))
    own = set()
    for path in files:
        own |= {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
    assert own
    for path in files:
        for line in path.read_text().splitlines():
            fields = line.lower().split()
            if fields and fields[0].startswith("x") and own & set(fields):
                assert not re.search(r"\bm\s*=", line.lower()), f"{path.name}: {line}"


def wake_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import wake
    finally:
        sys.path.pop(0)
    return wake


BIAS_WITHOUT_NG = """.subckt miyodac_bias iref vbn vcas pd vdda vddd vss
xrin gt ng0 vss rppd w=0.5u l=20u
xmi1 ni iref vss vss sg13_lv_nmos w=1u l=2u
xmp1 xp1 pg vdda vdda sg13_lv_pmos w=40u l=0.5u ; pg and pcas only
xmp2 pg pcas xp1 vdda sg13_lv_pmos w=40u l=0.2u
xnln ng0 link ngq vss sg13_lv_nmos w=2u l=0.13u
xpln pg link2 pgq vss sg13_lv_nmos w=4u l=0.13u
.ends miyodac_bias
"""


def test_wake_bench_refuses_a_bias_without_its_probed_nodes():
    check = wake_bench().missing_bias_nodes
    assert check(BIAS_WITHOUT_NG) == ["ng"]
    assert check(BIAS_WITHOUT_NG.replace("xmi1 ni iref", "xmi1 ni ng")) == []
    assert check(BIAS_WITHOUT_NG.replace(" link ", " hold ")) == ["ng", "link"]
    assert check(BIAS_WITHOUT_NG.replace(" link2 ", " hold2 ")) == ["ng", "link2"]
    assert check(BIAS_WITHOUT_NG.replace("miyodac_bias", "other_bias")) == ["ng", "gt", "pg", "pcas", "link", "link2"]


def test_wake_decks_share_one_body():
    decks = sorted((ROOT / "benches").glob("wake_clk_*.sp"))
    assert [deck.stem[len("wake_"):] for deck in decks] == sorted(wake_bench().CASES)
    for deck in decks:
        lines = deck.read_text().splitlines()
        assert lines[0].startswith("* miyodac wake")
        assert [line for line in lines[1:] if line.startswith(".include")] == [".include $ROOT/benches/wake.spice"]
        drained = re.search(r"^\.param release=(\S+) drained=([01])$", deck.read_text(), re.M)
        assert drained and drained.group(2) == ("1" if deck.stem.endswith("drained") else "0")
        assert drained.group(1) == ("17.5n" if "clk_high" in deck.stem else "22.5n")


def test_the_bias_probes_exist():
    assert wake_bench().missing_bias_nodes((ROOT / "ip/miyodac_bias.spice").read_text()) == []


@pytest.mark.parametrize("deck", ["array.sp", "switch.sp"])
def test_block_benches_copy_the_vcas_stack(deck):
    bias = (ROOT / "ip/miyodac_bias.spice").read_text()
    bench = (ROOT / "benches" / deck).read_text()
    for device in ("xmvt", "xmvb"):
        sizes = re.search(rf"^{device} .* sg13_lv_nmos (w=\S+ l=\S+(?: ng=\d+)?)", bias, re.M).group(1)
        assert re.search(rf"^{device} .* sg13_lv_nmos {re.escape(sizes)}$", bench, re.M), device


def test_switch_bench_units_are_the_array_units():
    array = (ROOT / "ip/miyodac_array.spice").read_text()
    bench = (ROOT / "benches/switch.sp").read_text()
    source = re.search(r"^xsref_0 .* sg13_lv_nmos (w=\S+ l=\S+)", array, re.M).group(1)
    cascode = re.search(r"^xcref_0 .* sg13_lv_nmos (w=\S+ l=\S+)", array, re.M).group(1)
    sources = re.findall(r"^xs\w+ .* sg13_lv_nmos (w=\S+ l=\S+)$", bench, re.M)
    cascodes = re.findall(r"^xc\w+ .* sg13_lv_nmos (w=\S+ l=\S+)$", bench, re.M)
    assert len(sources) == len(cascodes) == 6
    assert set(sources) == {source} and set(cascodes) == {cascode}


def test_command_runs_get_a_decoder_link_of_their_own(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    from deck_runs import private_decoder

    shared = tmp_path / "build/rtl/miyodac_decoder.vvp"
    shared.parent.mkdir(parents=True)
    shared.write_text("vvp")
    deck = f'.model dec d_cosim sim_args=["{shared}"]\n'
    texts = []
    for name in ("one", "two"):
        part = tmp_path / name
        part.mkdir()
        texts.append(private_decoder(deck, tmp_path, part))
        link = part / re.search(r'"\./(\S+)"', texts[-1]).group(1)
        assert link.is_symlink() and link.resolve() == shared.resolve()
    assert texts[0] != texts[1]
    with pytest.raises(ValueError):
        private_decoder(deck + deck, tmp_path, tmp_path / "one")
    assert private_decoder("* no decoder\n", tmp_path, tmp_path / "one") == "* no decoder\n"


def switch_cells():
    text = (ROOT / "ip/miyodac_switch.spice").read_text()
    cells = {}
    for name, body in re.findall(r"^\.subckt (miyodac_switch\d+) .*?\n(.*?)^\.ends", text, re.M | re.S):
        cells[name] = re.findall(r"^x(\w+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=(\S+)u l=(\S+)u ng=(\d+)", body, re.M)
    return cells


def test_each_core_cell_has_the_switch_of_its_weight():
    core = (ROOT / "ip/miyodac_core.spice").read_text()
    switches = dict(re.findall(r"^xsw_(\w+) \S+ \S+ \S+ outp outn vss (\S+)$", core, re.M))
    weights = {f"t{k}": 16 for k in range(15)} | {f"b{k}": 2**k for k in range(4)}
    assert switches == {bit: f"miyodac_switch{weight}" for bit, weight in weights.items()}


def test_binary_cells_carry_a_dummy_pair_to_sixteen_fingers():
    cells = switch_cells()
    assert sorted(cells) == sorted(f"miyodac_switch{w}" for w in (16, 8, 4, 2, 1))
    dummy_widths = set()
    for name, devices in cells.items():
        weight = int(name[len("miyodac_switch"):])
        gates = {"gp": 0, "gn": 0}
        for device, drain, gate, source, body, width, length, fingers in devices:
            fingers = int(fingers)
            assert length == "0.13" and body == "vss" and gate in gates, f"{name}: x{device}"
            if drain == source == "vss":
                dummy_widths.add(round(float(width) / fingers, 3))
            else:
                assert source == "tail" and drain == {"gp": "outp", "gn": "outn"}[gate], f"{name}: x{device}"
                assert fingers == weight and float(width) == 2 * fingers, f"{name}: x{device}"
            gates[gate] += fingers
        assert gates == {"gp": 16, "gn": 16}, name

    # one finger width for every dummy, narrower than a switch finger
    assert len(dummy_widths) == 1 and 0.3 <= min(dummy_widths) < 2


def test_fullscale_bench_copies_the_pmos_mirror():
    bias = (ROOT / "ip/miyodac_bias.spice").read_text()
    bench = (ROOT / "benches/fullscale.sp").read_text()
    for device, replica in (("xmp1", "xrep_mp1"), ("xmp3", "xrep_mp3"), ("xmp4", "xrep_mp4")):
        sizes = re.search(rf"^{device} .* sg13_lv_pmos (w=\S+ l=\S+ ng=\d+)", bias, re.M).group(1)
        assert re.search(rf"^{replica} .* sg13_lv_pmos {re.escape(sizes)}$", bench, re.M), device
