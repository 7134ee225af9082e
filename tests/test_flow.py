"""Figures and checks of the stock-flow run, and the routed decoder's SPICE netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from miyodac_measure import flow
from scripts import gen_decoder_spice as generator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# Wire loads of three nets, in the form of the flow's 6_final.spef
WIRES = """*SPEF "ieee 1481-1999"
*DESIGN "miyodac_decoder"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 code[3]
*2 code_gated_n\\[0\\]
*3 register_clock

*D_NET *1 0.0019

*CONN
*P code[3] I
*I gate/_3_:B I
*END

*D_NET *2 0.0005

*CONN
*I gate/_0_:Y O
*END

*D_NET *3 0.0123

*CONN
*I gate/_8_:Y O
*END
"""
PDK_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / generator.CELLS


def report_text():
    return (CASES / "report.txt").read_text()


def work_folder(tmp_path, report=None):
    (tmp_path / "report.txt").write_text(report if report is not None else report_text())
    metrics = tmp_path / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    shutil.copy(CASES / "route.json", metrics)
    return tmp_path


def finished_folder(tmp_path):
    """A work folder with every result that the manifest names, and its manifest."""
    folder = work_folder(tmp_path)
    (folder / flow.FINAL).mkdir(parents=True)
    for name in ("6_final.gds", "6_final.v", "6_final.spef"):
        (folder / flow.FINAL / name).write_text(f"stand-in for {name}\n")
    flow.write_manifest(folder, ROOT)
    return folder


# flow report

def test_figures_of_a_finished_run(tmp_path):
    figures = dict(flow.flow_figures(work_folder(tmp_path)))
    assert figures["route_violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(1.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)
    assert figures["fill_sg13g2_fill_1"] == 18 and figures["fill_sg13g2_fill_2"] == 400
    assert figures["decap_cells"] == 0
    assert figures["decoder_power_mw"] == pytest.approx(0.125015)


def test_worst_slack_in_either_corner():
    swapped = report_text().replace("section setup slow", "section setup TEMP")
    swapped = swapped.replace("section setup fast", "section setup slow").replace("section setup TEMP", "section setup fast")
    swapped = swapped.replace("section hold slow", "section hold TEMP")
    swapped = swapped.replace("section hold fast", "section hold slow").replace("section hold TEMP", "section hold fast")
    for text in (report_text(), swapped):
        report = flow.read_report(text)
        assert flow.worst_slack(report, "setup") == pytest.approx(1.5)
        assert flow.worst_slack(report, "hold") == pytest.approx(0.2)


def test_negative_slack_is_kept():
    report = flow.read_report(report_text().replace("0.2000", "-0.3000 (VIOLATED)"))
    assert flow.worst_slack(report, "hold") == pytest.approx(-0.3)


@pytest.mark.parametrize("old, new, words", [
    ("section end\n", "", "before 'section end'"),
    ("section hold fast", "section hold slower", "unknown section"),
    ("clk                                     0.7000", "clk 0.7000 0.1", "unparsed slack"),
    ("clk                                     0.7000", "", "no hold slack of clk at the fast"),
    ("section hold fast\n", "", "repeated"),
    ("Total ", "Totals ", "no total power"),
    ("cell sg13g2_nor2_1 1", "cell sg13g2_nor2_1 one", "unparsed cell"),
])
def test_garbled_report_fails(old, new, words):
    with pytest.raises(ValueError, match=words):
        flow.read_report(report_text().replace(old, new, 1))


def test_code_pins_and_clk_go_straight_into_their_gates():
    assert flow.port_problems(flow.read_report(report_text())["loads"]) == []


@pytest.mark.parametrize("old, new, words", [
    ("load code[3] gate/_3_ sg13g2_nand2b_1 B", "load code[3] input3 sg13g2_buf_1 A", r"code\[3\] drives sg13g2_buf_1"),
    ("load code[5] gate/_5_ sg13g2_nand2b_1 B", "load code[5] gate/_5_ sg13g2_nand2b_1 A_N", r"code\[5\] .* pin A_N"),
    ("load clk gate/_8_ sg13g2_nor2_1 B", "load clk gate/_8_ sg13g2_nor2b_1 B_N", "clk drives sg13g2_nor2b_1"),
    ("load clk gate/_8_ sg13g2_nor2_1 B", "load clk gate/_8_ sg13g2_nor2_1 B\nload clk clkbuf sg13g2_buf_2 A", "clk drives 2"),
    ("load code[0] gate/_0_ sg13g2_nand2b_1 B\n", "", r"code\[0\] drives 0"),
])
def test_buffer_or_wrong_first_gate_is_found(old, new, words):
    problems = flow.port_problems(flow.read_report(report_text().replace(old, new))["loads"])
    assert len(problems) == 1 and re.search(words, problems[0]), problems


def test_decap_cells_fail_the_run(tmp_path):
    text = report_text().replace("cell sg13g2_fill_2 400", "cell sg13g2_decap_8 12\ncell sg13g2_fill_2 400")
    with pytest.raises(ValueError, match="12 decap cells"):
        flow.flow_figures(work_folder(tmp_path, text))


def test_drc_items_are_counted(tmp_path):
    assert flow.drc_violations(CASES / "drc.lyrdb") == 3
    (tmp_path / "drc.lyrdb").write_text((CASES / "drc.lyrdb").read_text()[:300])
    with pytest.raises(ValueError, match="drc.lyrdb"):
        flow.drc_violations(tmp_path / "drc.lyrdb")
    with pytest.raises(ValueError, match="missing"):
        flow.drc_violations(tmp_path / "none.lyrdb")


def test_missing_or_garbled_route_count_fails(tmp_path):
    folder = work_folder(tmp_path)
    (folder / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors__iter:0": 13}')
    with pytest.raises(ValueError, match="has no count"):
        flow.flow_figures(folder)
    (folder / flow.ROUTE_METRICS).unlink()
    with pytest.raises(ValueError, match="missing"):
        flow.flow_figures(folder)


def test_result_matching_its_manifest_is_current(tmp_path):
    folder = finished_folder(tmp_path)
    assert flow.stale_files(folder) == []
    assert dict(flow.current_figures(folder))["route_violations"] == 2


def test_changed_source_or_result_is_stale(tmp_path):
    folder = finished_folder(tmp_path)
    manifest = (folder / flow.MANIFEST).read_text()
    digest = flow.file_hash(ROOT / "rtl/miyodac_decoder.sv")
    (folder / flow.MANIFEST).write_text(manifest.replace(digest, "0" * 64))
    assert flow.stale_files(folder) == ["rtl/miyodac_decoder.sv"]

    # a result rewritten after the flow, with its time stamp kept, is found by content
    (folder / flow.MANIFEST).write_text(manifest)
    gds = folder / flow.FINAL / "6_final.gds"
    stamp = gds.stat().st_mtime
    gds.write_text("another layout\n")
    os.utime(gds, (stamp, stamp))
    assert flow.stale_files(folder) == [f"{flow.FINAL}/6_final.gds"]
    with pytest.raises(ValueError, match="does not match .*6_final.gds"):
        flow.current_figures(folder)


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("source 1234 rtl/miyodac_decoder.sv\n", "unparsed"),
    ("output " + "0" * 64 + " report.txt\n", "unparsed"),
])
def test_missing_or_garbled_manifest_fails(tmp_path, text, words):
    folder = finished_folder(tmp_path)
    if text is None:
        (folder / flow.MANIFEST).unlink()
    else:
        (folder / flow.MANIFEST).write_text(text)
    with pytest.raises(ValueError, match=words):
        flow.stale_files(folder)


def test_kit_drc_counts_a_spacing_error(tmp_path):
    import klayout.db as db

    # two Metal1 boxes 0.1 um apart, against the kit's 0.18 um minimum space
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("spacing")
    metal1 = layout.layer(8, 0)
    top.shapes(metal1).insert(db.DBox(0, 0, 1, 1))
    top.shapes(metal1).insert(db.DBox(1.1, 0, 2.1, 1))
    layout.write(str(tmp_path / "spacing.gds"))
    assert flow.kit_drc(tmp_path / "spacing.gds", tmp_path / "drc") >= 1


def test_kit_drc_without_the_kit_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        flow.kit_drc(tmp_path / "any.gds", tmp_path / "drc", pdk_root=tmp_path / "nokit")


# routed netlist

@pytest.fixture(scope="module")
def kit():
    if not PDK_CELLS.is_dir():
        pytest.fail(f"the kit's cells are missing at {PDK_CELLS}")
    return (generator.read_cell_pins((PDK_CELLS / "spice/sg13g2_stdcell.spice").read_text()),
            generator.read_outputs((PDK_CELLS / "lef/sg13g2_stdcell.lef").read_text()))


def generate(kit, verilog=None, spef=None):
    return generator.netlist(verilog or (CASES / "decoder.v").read_text(), *kit,
                             generator.read_spef_caps(spef or WIRES),
                             "cells.spice", "decoder.v")


def test_netlist_follows_the_cosim_ports_and_kit_pins(kit):
    lines = generate(kit).splitlines()
    cosim = (ROOT / "benches/decoder_cosim.spice").read_text()
    ports = re.search(r"\.subckt miyodac_decoder (.*?)\n(?!\+)", cosim.replace("\n+", " "), re.S).group(1).split()
    assert lines[4].split()[2:] == ports
    assert "xgate__3_ n_code_gated_n_3_ pd code3 vddd vss sg13g2_nand2b_1" in lines
    assert "xgate__8_ n_register_clock pd clk vddd vss sg13g2_nor2_1" in lines
    assert "xt_14___DFF_PN0_ t14 n_register_clock n_code_gated_n_6_ rst_n vddd vss sg13g2_dfrbpq_1" in lines
    assert "xclkload0 n_clkload0_Y_open n_register_clock vddd vss sg13g2_inv_1" in lines


def test_wire_capacitance_in_femtofarads(kit):
    lines = generate(kit).splitlines()
    assert "cw_code3 code3 vss 1.9f" in lines
    assert "cw_n_code_gated_n_0_ n_code_gated_n_0_ vss 0.5f" in lines
    assert "cw_n_register_clock n_register_clock vss 12.3f" in lines


@pytest.mark.parametrize("old, new, words", [
    ("    .A_N(pd));\n sg13g2_nand2b_1 \\gate/_1_", ");\n sg13g2_nand2b_1 \\gate/_1_", "input A_N"),
    ("sg13g2_nor2_1 \\gate/_8_", "sg13g2_nor9_1 \\gate/_8_", "no SPICE for sg13g2_nor9_1"),
    (" wire register_clock;", " assign t[0] = b[0];", "assign"),
    (".A_N(pd));\n sg13g2_nand2b_1 \\gate/_1_", ".A_N(1'b0));\n sg13g2_nand2b_1 \\gate/_1_", "constant"),
    (" output [14:0] t;", " output [13:0] t;", "ports"),
])
def test_netlist_refuses_what_it_cannot_stand_for(kit, old, new, words):
    verilog = (CASES / "decoder.v").read_text()
    assert old in verilog
    with pytest.raises(ValueError, match=words):
        generate(kit, verilog=verilog.replace(old, new, 1))


def test_spef_net_outside_the_netlist_fails(kit):
    spef = WIRES.replace("*3 register_clock", "*3 lost_net")
    with pytest.raises(ValueError, match="lost_net"):
        generate(kit, spef=spef)


def test_generator_exits_non_zero_on_a_missing_file(tmp_path):
    (tmp_path / "wires.spef").write_text(WIRES)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/gen_decoder_spice.py"), str(tmp_path / "none.v"),
                             str(tmp_path / "wires.spef"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1 and "none.v" in result.stderr
    assert not (tmp_path / "out.spice").exists()
