import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from juxtreg.char import libread, verilog
from juxtreg.char.libread import LibertyError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "char"
CASE = CASES / "juxtreg_tt_case.lib"



def iverilog():
    """The simulator's path; a machine without it fails these tests rather than skipping them."""
    found = shutil.which("iverilog"), shutil.which("vvp")
    assert all(found), "iverilog and vvp must be on PATH (apt package iverilog)"
    return found


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog") / "juxtreg.v"
    assert verilog.main([str(CASE), str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def library():
    return libread.read(CASE)


def module(text, name):
    return re.search(rf"^module {name} .*?^endmodule", text, re.S | re.M).group()


def constraint(library, cell, pin, kind, table):
    timing, = libread.timings(libread.pin(libread.cell(library, cell), pin), "CLK", kind)
    return libread.table(library, timing, table)


# reader

def test_reader_skips_what_the_models_do_not_use(library):
    assert library.name == "juxtreg_tt_1p20V_25C"
    assert library.get("time_unit") == "1ns"
    assert library.values("capacitive_load_unit") == ["1", "pf"]
    assert [args for args in library.complex["voltage_map"]] == [["VDD", "1.2"], ["VSS", "0"]]
    assert [cell.name for cell in libread.cells(library)] == ["ju_dedff_1", "ju_rstsync2_1"]
    dedff = libread.cell(library, "ju_dedff_1")
    assert [pin.name for pin in libread.pins(dedff)] == ["Q", "CLK", "D"]
    assert len(dedff.find("leakage_power")) == 2


def test_tables_with_their_shapes(library):
    dedff = libread.cell(library, "ju_dedff_1")
    rising, = libread.timings(libread.pin(dedff, "Q"), "CLK", "rising_edge")
    delay = libread.table(library, rising, "cell_rise")
    assert delay.shape == (7, 7)
    assert delay.indices[0][1] == 0.0266
    assert delay.entry(1, 1) == 0.2489
    assert constraint(library, "ju_dedff_1", "D", "setup_rising", "rise_constraint").shape == (2, 2)
    pulse, = libread.timings(libread.pin(dedff, "CLK"), "CLK", "min_pulse_width")
    assert libread.table(library, pulse, "fall_constraint").values == [0.22, 0.25]
    assert libread.table(library, pulse, "fall_constraint").shape == (2,)


def test_table_that_does_not_fill_its_index(tmp_path):
    text = CASE.read_text().replace('values ("0.2100, 0.2400");', 'values ("0.2100");')
    library = libread.parse(text, "short.lib")
    pulse, = libread.timings(libread.pin(libread.cell(library, "ju_dedff_1"), "CLK"), "CLK", "min_pulse_width")
    with pytest.raises(LibertyError, match=r"short\.lib:\d+: rise_constraint has 1 values for an index of shape \(2,\)"):
        libread.table(library, pulse, "rise_constraint")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  area : 1 2;\n}\n", r"bad\.lib:2: unexpected '2' after the value of attribute area"),
    ("library (x) {\n  cell (a) {\n  }\n  }\n}\n", r"bad\.lib:5: unexpected '}' outside any group"),
    ("library (x) {\n  /* open\n}\n", r"bad\.lib:2: comment is not closed"),
    ("library (x) {\n  cell (a) {\n", r"bad\.lib: file ends .*open groups: library \(x\) of line 1, cell \(a\) of line 2"),
    ("library (x) {\n  index_1 (\"1, 2\" \"3\");\n}\n", r"bad\.lib:2: unexpected '3' in the arguments of index_1"),
])
def test_reader_names_what_it_cannot_read(text, message):
    with pytest.raises(LibertyError, match=message):
        libread.parse(text, "bad.lib")


def test_line_continuation_and_comments():
    library = libread.parse('library (x) { /* a */ index_1 ("1, 2", \\\n  "3"); table : "a, \\\n b"; }\n', "x.lib")
    assert library.values("index_1") == ["1, 2", "3"]
    assert library.get("table") == "a,  b"


# models

def test_header_names_the_command_and_the_library_as_given(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "juxtreg.v"
    assert verilog.main(["tests/cases/char/juxtreg_tt_case.lib", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == ("// generated from tests/cases/char/juxtreg_tt_case.lib by python -m juxtreg.char.verilog; "
                        "edit the Liberty, not this file")
    assert lines[1] == "`timescale 1ns/1ps"

    again = tmp_path / "again.v"
    assert verilog.main([str(ROOT / "tests/cases/char/juxtreg_tt_case.lib"), str(again)]) == 0
    assert again.read_bytes() == out.read_bytes()


def test_modules_in_library_order(models):
    text = models.read_text()
    assert re.findall(r"^module (\w+) \((.*)\);", text, re.M) == [("ju_dedff_1", "CLK, D, Q"), ("ju_rstsync2_1", "CLK, RESET_B, Q")]
    assert text.count("`celldefine") == text.count("`endcelldefine") == 2
    assert "VDD" not in text and "VSS" not in text


def test_path_delays_are_the_second_slew_and_load(models, library):
    text = models.read_text()
    dedff = module(text, "ju_dedff_1")
    rising, = libread.timings(libread.pin(libread.cell(library, "ju_dedff_1"), "Q"), "CLK", "rising_edge")
    rise = libread.table(library, rising, "cell_rise").entry(1, 1)
    fall = libread.table(library, rising, "cell_fall").entry(1, 1)
    assert f"(posedge CLK => (Q +: D)) = ({rise:.4f}, {fall:.4f});" in dedff
    assert "(posedge CLK => (Q +: D)) = (0.2489, 0.2447);" in dedff
    assert "(negedge CLK => (Q +: D)) = (0.2680, 0.2578);" in dedff

    sync = module(text, "ju_rstsync2_1")
    assert "(posedge CLK => (Q +: 1'b1)) = 0.2233;" in sync
    assert "(negedge RESET_B => (Q +: 1'b0)) = 0.1882;" in sync


def test_setup_and_hold_are_the_worse_of_rise_and_fall(models, library):
    # setup_rising peaks in its rise table and setup_falling in its fall table
    def largest(kind, table):
        return constraint(library, "ju_dedff_1", "D", kind, table).largest()

    assert largest("setup_rising", "rise_constraint") > largest("setup_rising", "fall_constraint")
    assert largest("setup_falling", "fall_constraint") > largest("setup_falling", "rise_constraint")
    dedff = module(models.read_text(), "ju_dedff_1")
    assert "$setuphold(posedge CLK, D, 0.1140, 0.0230, notifier);" in dedff
    assert "$setuphold(negedge CLK, D, 0.1190, 0.0260, notifier);" in dedff
    assert "reg notifier;" in dedff


def test_reset_checks_and_pulse_widths(models):
    text = models.read_text()
    sync = module(text, "ju_rstsync2_1")
    assert "$recovery(posedge RESET_B, posedge CLK, 0.1160);" in sync
    assert "$removal(posedge RESET_B, posedge CLK, 0.0640);" in sync
    assert "$width(posedge CLK, 0.1600);" in sync
    assert "$width(negedge CLK, 0.1700);" in sync
    dedff = module(text, "ju_dedff_1")
    assert "$width(posedge CLK, 0.2400);" in dedff
    assert "$width(negedge CLK, 0.2500);" in dedff


def test_each_path_and_check_on_one_line(models):
    specify = re.findall(r"^  specify\n(.*?)^  endspecify", models.read_text(), re.S | re.M)
    lines = [line.strip() for block in specify for line in block.splitlines()]
    assert len(lines) == 12
    plain = re.compile(r"\((pos|neg)edge \w+ => \(Q \+: (\w+|1'b[01])\)\) = (\(\d+\.\d{4}, \d+\.\d{4}\)|\d+\.\d{4});$"
                       r"|\$(setuphold|recovery|removal|width)\([^()]*\);$")
    assert [line for line in lines if not plain.match(line)] == []


# the reset synchroniser with a low width of RESET_B

RECOVERY = '      timing () {\n        related_pin : "CLK";\n        timing_type : recovery_rising;'


def reset_width(tmp_path, constraint):
    pulse = f'      timing () {{\n        related_pin : "RESET_B";\n        timing_type : min_pulse_width;\n{constraint}      }}\n'
    text = CASE.read_text()
    assert text.count(RECOVERY) == 1
    path = tmp_path / "reset_width.lib"
    path.write_text(text.replace(RECOVERY, pulse + RECOVERY))
    return path


@pytest.mark.parametrize("values", ["0.1390, 4.2626", "4.2626, 0.1390"])
def test_synchroniser_reset_width_is_the_largest_entry(values, tmp_path):
    out = tmp_path / "juxtreg.v"
    source = reset_width(tmp_path, f'        fall_constraint (PULSE_2) {{\n          values ("{values}");\n        }}\n')
    assert verilog.main([str(source), str(out)]) == 0
    sync = module(out.read_text(), "ju_rstsync2_1")
    assert re.findall(r"\$width\(\w+ RESET_B, [\d.]+\);", sync) == ["$width(negedge RESET_B, 4.2626);"]


def test_synchroniser_reset_width_without_a_table_fails(tmp_path, capsys):
    out = tmp_path / "juxtreg.v"
    assert verilog.main([str(reset_width(tmp_path, "")), str(out)]) == 1
    assert "cell ju_rstsync2_1: min_pulse_width of RESET_B has neither rise_constraint nor fall_constraint" in capsys.readouterr().err
    assert not out.exists()


# failures

def unknown_structure(tmp_path):
    text = CASE.read_text().replace('next_state : "IQ1";', 'next_state : "!IQ1";')
    path = tmp_path / "unknown.lib"
    path.write_text(text)
    return path


def first_stage_takes(value):
    def make(tmp_path):
        text = CASE.read_text().replace('next_state : "1";', f'next_state : "{value}";')
        path = tmp_path / "takes.lib"
        path.write_text(text)
        return path
    return make


def single_edge(tmp_path):
    text = CASE.read_text().replace("F L : - : L, F H : - : H", "F L : - : N, F H : - : N")
    path = tmp_path / "single.lib"
    path.write_text(text)
    return path


def latch(tmp_path):
    text = re.sub(r'statetable \("CLK D", "IQ"\) \{.*?\}', 'latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }',
                  CASE.read_text(), flags=re.S)
    path = tmp_path / "latch.lib"
    path.write_text(text)
    return path


def setup_alone(tmp_path):
    text = re.sub(r"timing \(\) \{\s*related_pin : \"CLK\";\s*timing_type : hold_falling;.*?\n      \}\n", "",
                  CASE.read_text(), flags=re.S)
    assert "hold_falling" not in text
    path = tmp_path / "setup_alone.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("make, message", [
    (lambda tmp_path: CASES / "juxtreg_truncated.lib", r"juxtreg_truncated\.lib: file ends .*cell \(ju_rstsync2_1\)"),
    (lambda tmp_path: tmp_path / "none.lib", r"none\.lib cannot be read"),
    (unknown_structure, r"cell ju_rstsync2_1: ff next states '1', '!IQ1'"),
    (first_stage_takes("CLK"), r"cell ju_rstsync2_1: ff next states 'CLK', 'IQ1' do not shift a 1 or a data pin"),
    (first_stage_takes("DATA"), r"cell ju_rstsync2_1: ff next states 'DATA', 'IQ1' do not shift a 1 or a data pin"),
    (single_edge, r"cell ju_dedff_1: statetable is not a register that takes D at both edges of CLK"),
    (latch, r"cell ju_dedff_1: no model for storage of latch groups"),
    (setup_alone, r"cell ju_dedff_1: pin D has setup_falling against CLK but no hold_falling"),
])
def test_failures_name_their_cause_and_keep_the_old_output(make, message, tmp_path, capsys):
    source = make(tmp_path)
    out = tmp_path / "out" / "juxtreg.v"
    out.parent.mkdir()
    out.write_text("kept\n")
    assert verilog.main([str(source), str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert out.read_text() == "kept\n"
    assert [path.name for path in out.parent.iterdir()] == ["juxtreg.v"]


# simulation

def test_models_compile(models):
    compiler, _ = iverilog()
    result = subprocess.run([compiler, "-g2005", "-o", "/dev/null", str(models)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def simulate(models, bench, tmp_path, *options):
    source = tmp_path / "bench.v"
    source.write_text(bench)
    program = tmp_path / "bench.vvp"
    compiler, runner = iverilog()
    compiled = subprocess.run([compiler, "-g2005", *options, "-o", str(program), str(source), str(models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([runner, "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if not line.startswith(str(source))]


DEDFF_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0, D = 0;
  wire Q;
  ju_dedff_1 dut (.CLK(CLK), .D(D), .Q(Q));
  initial begin
    #1 D = 1;
    #1 CLK = 1;
    #1 $display("rise %b", Q);
    D = 0;
    #1 $display("high %b", Q);
    CLK = 0;
    #1 $display("fall %b", Q);
    D = 1;
    #1 $display("low %b", Q);
    CLK = 1;
    #1 $display("rise %b", Q);
    $finish;
  end
endmodule
"""


def test_dual_edge_flop_takes_d_at_both_edges(models, tmp_path):
    assert simulate(models, DEDFF_BENCH, tmp_path) == ["rise 1", "high 1", "fall 0", "low 0", "rise 1"]


SYNC_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0, RESET_B = 0;
  wire Q;
  ju_rstsync2_1 dut (.CLK(CLK), .RESET_B(RESET_B), .Q(Q));
  always #5 CLK = ~CLK;
  initial begin
    #12 $display("held %b", Q);
    RESET_B = 1;
    #1 $display("released %b", Q);
    #5 $display("first edge %b", Q);
    #5 $display("falling edge %b", Q);
    #5 $display("second edge %b", Q);
    #2 RESET_B = 0;
    #1 $display("cleared %b", Q);
    $finish;
  end
endmodule
"""


def test_synchroniser_releases_on_the_second_rising_edge(models, tmp_path):
    assert simulate(models, SYNC_BENCH, tmp_path) == [
        "held 0", "released 0", "first edge 0", "falling edge 0", "second edge 1", "cleared 0"]


def test_path_delay_takes_effect(models, tmp_path):
    bench = DEDFF_BENCH.replace('#1 $display("rise %b", Q);\n    D = 0;', '#0.2 $display("early %b", Q);\n    #0.1 $display("late %b", Q);\n    D = 0;')
    assert simulate(models, bench, tmp_path, "-gspecify")[:2] == ["early 0", "late 1"]


# ju_dedffrn_1: the statetable with an active-low clear, written by the characteriser with made-up numbers

def dedffrn_text():
    from juxtreg.char import cells, libwrite, spice

    cell = cells.DEDFFRN
    delay = np.arange(49, dtype=float).reshape(7, 7) / 1000 + 0.2
    measured = {
        "arcs": {(arc, level): (delay + (0.01 if arc.kind == "falling_edge" else 0) - 0.03 * (1 - level) - (0.1 if arc.kind == "clear" else 0),
                                np.full((7, 7), 0.05))
                 for arc in cell.arcs for level in arc.edges},
        "output_power": {("Q", "CLK"): {0: np.ones((7, 7)), 1: np.ones((7, 7))}, ("Q", "RESET_B"): {0: np.ones((7, 7))}},
        "input_power": {pin: {0: [0.001] * 7, 1: [0.002] * 7} for pin in cell.inputs},
        "capacitance": {pin: (0.004, 0.002) for pin in cell.inputs},
        "leakage": {when: 400.0 for _, when in cell.states if when},
        "constraints": {(race.timing_type, race.pin, race.edge): np.array([[0.2, 0.3]]) for race in cell.races if race.kind == "pulse"},
    }
    # the tables peak at different entries, and the fall table is the larger at the falling edge only
    tables = {"setup_rising": [[0.15, 0.07], [1.25, 1.07]], "hold_rising": [[0.17, 0.26], [0.15, 0.18]],
              "setup_falling": [[0.13, 0.2], [1.08, 0.89]], "hold_falling": [[0.2, 0.28], [0.38, 0.37]],
              "recovery_rising": [[0.09, 0.017], [0.97, 0.72]], "removal_rising": [[-0.068, -0.001], [-0.29, -0.21]],
              "recovery_falling": [[0.079, 0.15], [0.89, 0.67]], "removal_falling": [[-0.07, 0.012], [-0.2, -0.25]]}
    for race in cell.races:
        if race.kind != "pulse":
            values = np.array(tables[race.timing_type])
            scale = 2 if race.timing_type.endswith("falling") else 0.5
            measured["constraints"][race.timing_type, race.pin, race.edge] = values if race.edge else values[::-1, ::-1] * scale
    measured["constraints"]["min_pulse_width", "RESET_B", 0] = np.array([[0.11, 4.26]])
    text = libwrite.header("juxtreg_tt_1p20V_25C", spice.corner("tt"), "a test") + libwrite.cell_text(cell, 103.4208, measured) + ["}"]
    return "\n".join(text) + "\n"


@pytest.fixture(scope="module")
def cleared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cleared")
    source = folder / "dedffrn.lib"
    source.write_text(dedffrn_text())
    out = folder / "juxtreg.v"
    assert verilog.main([str(source), str(out)]) == 0
    return out


def test_cleared_dual_edge_model(cleared):
    text = module(cleared.read_text(), "ju_dedffrn_1")
    assert re.search(r"^module ju_dedffrn_1 \(CLK, D, RESET_B, Q\);", text, re.M)
    assert ("  always @(posedge CLK or negedge CLK or negedge RESET_B)\n    if (!RESET_B)\n      IQ <= 1'b0;\n"
            "    else\n      IQ <= D;\n") in text
    specify = re.search(r"specify\n(.*?)  endspecify", text, re.S).group(1).split("\n")
    assert [line.strip() for line in specify if line.strip()] == [
        "(posedge CLK => (Q +: D)) = (0.2080, 0.1780);",
        "(negedge CLK => (Q +: D)) = (0.2180, 0.1880);",
        "(negedge RESET_B => (Q +: 1'b0)) = 0.0780;",
        "$width(posedge CLK, 0.3000);",
        "$width(negedge CLK, 0.3000);",
        "$setuphold(posedge CLK, D, 1.2500, 0.2600, notifier);",
        "$setuphold(negedge CLK, D, 2.1600, 0.7600, notifier);",
        "$recovery(posedge RESET_B, posedge CLK, 0.9700);",
        "$removal(posedge RESET_B, posedge CLK, 0.0000);",
        "$recovery(posedge RESET_B, negedge CLK, 0.8900);",
        "$removal(posedge RESET_B, negedge CLK, 0.0120);",
        "$width(negedge RESET_B, 4.2600);",
    ]


CLEARED_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0, D = 1, RESET_B = 0;
  wire Q;
  ju_dedffrn_1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));
  initial begin
    #1 CLK = 1;
    #1 $display("held at a rising edge %b", Q);
    CLK = 0;
    #1 $display("held at a falling edge %b", Q);
    CLK = 1;
    #1 RESET_B = 1;
    #1 $display("released %b", Q);
    CLK = 0;
    #1 $display("falling edge %b", Q);
    D = 0;
    #1 CLK = 1;
    #1 $display("rising edge %b", Q);
    D = 1;
    #1 CLK = 0;
    #1 $display("falling edge %b", Q);
    RESET_B = 0;
    #1 $display("cleared %b", Q);
    RESET_B = 1;
    #1 $display("released %b", Q);
    CLK = 1;
    #1 $display("rising edge %b", Q);
    $finish;
  end
endmodule
"""


def test_cleared_flop_holds_while_reset_and_takes_d_at_the_next_edge(cleared, tmp_path):
    assert simulate(cleared, CLEARED_BENCH, tmp_path) == [
        "held at a rising edge 0", "held at a falling edge 0", "released 0", "falling edge 1", "rising edge 0",
        "falling edge 1", "cleared 0", "released 0", "rising edge 1"]


def cleared_variant(old, new):
    def make(tmp_path):
        text = dedffrn_text()
        assert old in text
        path = tmp_path / "variant.lib"
        path.write_text(text.replace(old, new))
        return path
    return make


@pytest.mark.parametrize("make, message", [
    (cleared_variant("- - L : - : L", "- - L : - : H"),
     r"cell ju_dedffrn_1: statetable is not a register that takes D at both edges of CLK, cleared while RESET_B is low"),
    (cleared_variant(", - - L : - : L", ""), r"cell ju_dedffrn_1: statetable is not a register .* cleared while RESET_B is low"),
    (cleared_variant("L - H : - : N", "L - : - : N"), r"cell ju_dedffrn_1: statetable row 'L - : - : N' cannot be read"),
    (cleared_variant('"CLK D RESET_B"', '"CLK D RST"'), r"cell ju_dedffrn_1: statetable column RST is not an input pin"),
    (cleared_variant('related_pin : "RESET_B";\n        timing_type : min_pulse_width;',
                     'related_pin : "D";\n        timing_type : min_pulse_width;'),
     r"cell ju_dedffrn_1: pin RESET_B has a min_pulse_width check against D"),
    (cleared_variant("timing_type : clear;", "timing_type : preset;"),
     r"cell ju_dedffrn_1: the model has no path for the preset arc of Q from RESET_B"),
])
def test_cleared_failures_name_their_cause(make, message, tmp_path, capsys):
    out = tmp_path / "juxtreg.v"
    assert verilog.main([str(make(tmp_path)), str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()
