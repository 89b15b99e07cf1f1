import subprocess
from pathlib import Path

import pytest

from juxtreg import draw, standin
from juxtreg.standin import StandinError

CELL = Path(__file__).parent.parent / "cells" / "ju_rstsync2_1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return draw.load(CELL / "layout.py").write(tmp_path_factory.mktemp("gds") / "ju_rstsync2_1.gds")


def test_header_names_the_stand_in(gds, tmp_path):
    out = tmp_path / "standin.lib"
    assert standin.main([str(out), "ju_rstsync2_1", str(gds), str(CELL / "ju_rstsync2_1.cdl")]) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert "stand-in for placement and routing only" in first
    assert "python -m juxtreg.standin" in first
    # area from the prBoundary: 24.00 by 3.78 um
    assert "area : 90.7200;" in text
    assert 'clear : "!RESET_B";' in text
    assert "timing_type : rising_edge;" in text


def test_opensta_reads_it(gds, tmp_path):
    out = tmp_path / "standin.lib"
    standin.main([str(out), "ju_rstsync2_1", str(gds), str(CELL / "ju_rstsync2_1.cdl")])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\nreport_lib_cell ju_rstsync2_1\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "Error" not in result.stdout + result.stderr
    assert "CLK -> Q" in result.stdout


def test_unknown_cell(gds):
    with pytest.raises(StandinError, match="no function is known for cell ju_nocell_1"):
        standin.cell_text("ju_nocell_1", gds, CELL / "ju_rstsync2_1.cdl")


def test_missing_gds(tmp_path):
    with pytest.raises(StandinError, match="does not exist"):
        standin.cell_text("ju_rstsync2_1", tmp_path / "none.gds", CELL / "ju_rstsync2_1.cdl")


def test_output_without_function(gds, tmp_path):
    schematic = tmp_path / "ju_rstsync2_1.cdl"
    text = (CELL / "ju_rstsync2_1.cdl").read_text()
    schematic.write_text(text.replace("CLK RESET_B Q VDD VSS", "CLK RESET_B Q QN VDD VSS").replace("Q:O", "Q:O QN:O"))
    with pytest.raises(StandinError, match="output QN has no function"):
        standin.cell_text("ju_rstsync2_1", gds, schematic)


def test_command_keeps_what_was_built(gds, tmp_path, capsys):
    out = tmp_path / "standin.lib"
    out.write_text("kept\n")
    assert standin.main([str(out), "ju_nocell_1", str(gds), str(CELL / "ju_rstsync2_1.cdl")]) == 1
    assert "no function is known" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


DEDFF = Path(__file__).parent.parent / "cells" / "ju_dedff_1"


@pytest.fixture(scope="module")
def dedff_lib(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dedff")
    gds = draw.load(DEDFF / "layout.py").write(folder / "ju_dedff_1.gds")
    out = folder / "standin.lib"
    assert standin.main([str(out), "ju_dedff_1", str(gds), str(DEDFF / "ju_dedff_1.cdl")]) == 0
    return out


def test_dual_edge_stand_in_is_a_register_at_both_edges(dedff_lib, tmp_path):
    text = dedff_lib.read_text()
    assert 'statetable ("CLK D", "IQ")' in text
    assert "timing_type : rising_edge;" in text and "timing_type : falling_edge;" in text
    for check in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        assert f"timing_type : {check};" in text
    netlist = tmp_path / "pair.v"
    netlist.write_text("module pair (input clk, input d, output q);\n  wire m;\n"
                       "  ju_dedff_1 a (.CLK(clk), .D(d), .Q(m));\n  ju_dedff_1 b (.CLK(clk), .D(m), .Q(q));\nendmodule\n")
    script = tmp_path / "pair.tcl"
    script.write_text(f"read_liberty {dedff_lib}\nread_verilog {netlist}\nlink_design pair\n"
                      "create_clock -name clk -period 2 [get_ports clk]\n"
                      "puts \"registers [llength [all_registers]]\"\n"
                      "report_checks -from [get_pins a/CLK] -to [get_pins b/D]\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert "Error" not in result.stdout + result.stderr
    assert "registers 2" in result.stdout
    # a rising-edge launch is captured at the falling edge half a period later
    assert "rising edge-triggered flip-flop" in result.stdout
    assert "falling edge-triggered flip-flop" in result.stdout


def test_dual_edge_stand_in_reads_in_yosys_as_the_flow_reads_it(dedff_lib):
    # the flow's synth_stdcells.tcl reads each library twice, the second time with -ignore_miss_func
    script = (f"read_liberty -overwrite -setattr liberty_cell -lib {dedff_lib}; "
              f"read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {dedff_lib}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
