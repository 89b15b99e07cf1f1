"""Behavioural Verilog models of the library, written from its Liberty."""

import os
import re
import sys
from pathlib import Path

from juxtreg.char import libread
from juxtreg.char.libread import LibertyError

COMMAND = "python -m juxtreg.char.verilog"
DECIMALS = 4
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0}
STORAGE = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# clock, data, current state, next state
DUAL_EDGE_ROWS = sorted([
    ("R", "L", "-", "L"), ("R", "H", "-", "H"),
    ("F", "L", "-", "L"), ("F", "H", "-", "H"),
    ("L", "-", "-", "N"), ("H", "-", "-", "N"),
])

# clock, data, active-low clear, current state, next state
CLEARED_DUAL_EDGE_ROWS = sorted([(clock, data, "H", state, following) for clock, data, state, following in DUAL_EDGE_ROWS]
                                + [("-", "-", "L", "-", "L")])


class ModelError(Exception):
    pass


class Model:
    def __init__(self, cell, clock, output, state):
        self.cell = cell
        self.clock = clock
        self.output = output
        self.state = state
        self.registers = []
        self.behaviour = []
        # (related pin, timing type) of each path to the output: edge, data, transitions
        self.arcs = {}
        # timing types each input may carry against the clock
        self.checks = {clock: {"min_pulse_width"}}
        self.release = {}

    def fail(self, message):
        raise ModelError(f"cell {self.cell.name}: {message}")


def identifier(cell, name, what):
    if not IDENTIFIER.match(name or ""):
        raise ModelError(f"cell {cell.name}: {what} {name!r} is not a Verilog identifier")
    return name


def ports(cell):
    inputs, outputs = [], []
    for pin in libread.pins(cell):
        identifier(cell, pin.name, "pin")
        direction = pin.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
        else:
            raise ModelError(f"cell {cell.name}: pin {pin.name} has direction {direction}, which no model here drives")
    return inputs, outputs


def driven_output(model, outputs, state):
    if len(outputs) != 1:
        model.fail(f"outputs {', '.join(outputs) or 'none'}, where one output was expected")
    pin = libread.pin(model.cell, outputs[0])
    found = [pin.get(name) for name in ("function", "state_function", "internal_node") if pin.get(name)]
    if not found or any(name != state for name in found):
        model.fail(f"output {pin.name} is not the state {state} ({', '.join(found) or 'no function'})")
    return pin.name


def dual_edge(cell, inputs, outputs):
    table = cell.find("statetable")[0]
    if len(table.names) != 2:
        raise ModelError(f"cell {cell.name}: statetable has {len(table.names)} name lists, not 2")
    columns, states = table.names[0].split(), table.names[1].split()
    if len(columns) not in (2, 3) or len(states) != 1:
        raise ModelError(f"cell {cell.name}: statetable ({', '.join(table.names)}) is not one clock, one data, "
                         "an optional clear and one state")
    clock, data, *clear = columns
    state = identifier(cell, states[0], "state")
    for name in columns:
        if name not in inputs:
            raise ModelError(f"cell {cell.name}: statetable column {name} is not an input pin")

    rows = []
    for row in (table.get("table") or "").split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(columns) or len(fields[1]) != 1 or len(fields[2]) != 1:
            raise ModelError(f"cell {cell.name}: statetable row {row.strip()!r} cannot be read")
        rows.append((*fields[0], *fields[1], *fields[2]))
    if sorted(rows) != (CLEARED_DUAL_EDGE_ROWS if clear else DUAL_EDGE_ROWS):
        cleared = f", cleared while {clear[0]} is low," if clear else ""
        raise ModelError(f"cell {cell.name}: statetable is not a register that takes {data} at both edges of {clock}{cleared}")

    model = Model(cell, clock, None, state)
    model.output = driven_output(model, outputs, state)
    model.registers = [state]
    model.arcs = {
        (clock, "rising_edge"): ("posedge", data, ("rise", "fall")),
        (clock, "falling_edge"): ("negedge", data, ("rise", "fall")),
    }
    model.checks[data] = {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}
    if not clear:
        model.behaviour = [f"always @(posedge {clock} or negedge {clock})", f"  {state} <= {data};"]
    else:
        reset = clear[0]
        model.behaviour = [
            f"always @(posedge {clock} or negedge {clock} or negedge {reset})",
            f"  if (!{reset})",
            f"    {state} <= 1'b0;",
            "  else",
            f"    {state} <= {data};",
        ]
        model.arcs[reset, "clear"] = ("negedge", "1'b0", ("fall",))
        model.checks[reset] = {"recovery_rising", "removal_rising", "recovery_falling", "removal_falling", "min_pulse_width"}
        model.release[reset] = "posedge"
    return model


def active_low(cell, expression, inputs):
    found = re.fullmatch(r"\s*!\s*([A-Za-z_]\w*)\s*", expression or "")
    if not found or found.group(1) not in inputs:
        raise ModelError(f"cell {cell.name}: clear {expression!r} is not an active-low input pin")
    return found.group(1)


def synchroniser(cell, inputs, outputs):
    first, second = cell.find("ff")
    for stage in (first, second):
        if len(stage.names) != 2:
            raise ModelError(f"cell {cell.name}: ff ({', '.join(stage.names)}) does not name a state and its inverse")
        for name in ("preset", "clear_preset_var1", "clear_preset_var2"):
            if stage.get(name) is not None:
                raise ModelError(f"cell {cell.name}: ff {stage.name} has {name}, which the synchroniser model lacks")
    stages = [identifier(cell, stage.name, "state") for stage in (first, second)]
    clock = first.get("clocked_on")
    clear = first.get("clear")
    # the first stage takes a constant 1 (a reset synchroniser) or a data pin
    taken = first.get("next_state")
    if taken not in ("1", *inputs) or taken == clock or second.get("next_state") != stages[0]:
        raise ModelError(f"cell {cell.name}: ff next states {taken!r}, {second.get('next_state')!r} "
                         f"do not shift a 1 or a data pin through {stages[0]} into {stages[1]}")
    if second.get("clocked_on") != clock or clock not in inputs:
        raise ModelError(f"cell {cell.name}: both ff must be clocked on one input pin, not "
                         f"{clock!r} and {second.get('clocked_on')!r}")
    if second.get("clear") != clear:
        raise ModelError(f"cell {cell.name}: ff clears {clear!r} and {second.get('clear')!r} differ")
    reset = active_low(cell, clear, inputs)
    first_value = "1'b1" if taken == "1" else taken

    model = Model(cell, clock, None, stages[1])
    model.output = driven_output(model, outputs, stages[1])
    model.registers = stages
    model.behaviour = [
        f"always @(posedge {clock} or negedge {reset})",
        f"  if (!{reset}) begin",
        f"    {stages[0]} <= 1'b0;",
        f"    {stages[1]} <= 1'b0;",
        "  end else begin",
        f"    {stages[0]} <= {first_value};",
        f"    {stages[1]} <= {stages[0]};",
        "  end",
    ]
    model.arcs = {
        (clock, "rising_edge"): ("posedge", "1'b1", ("rise",)) if taken == "1" else ("posedge", stages[0], ("rise", "fall")),
        (reset, "clear"): ("negedge", "1'b0", ("fall",)),
    }
    model.checks[reset] = {"recovery_rising", "removal_rising", "min_pulse_width"}
    if taken != "1":
        model.checks[taken] = {"setup_rising", "hold_rising"}
    model.release[reset] = "posedge"
    return model


def model_of(cell):
    identifier(cell, cell.name, "cell name")
    inputs, outputs = ports(cell)
    kinds = [group.kind for group in cell.groups if group.kind in STORAGE]
    if kinds == ["statetable"]:
        return dual_edge(cell, inputs, outputs), inputs, outputs
    if kinds == ["ff", "ff"]:
        return synchroniser(cell, inputs, outputs), inputs, outputs
    raise ModelError(f"cell {cell.name}: no model for storage of {', '.join(kinds) or 'no'} groups")


class Writer:
    def __init__(self, library):
        self.library = library
        unit = library.get("time_unit", "1ns")
        if unit not in TIME_UNITS:
            raise ModelError(f"{library.source}: time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
        self.scale = TIME_UNITS[unit]

    def ns(self, value):
        text = f"{value * self.scale:.{DECIMALS}f}"
        return f"{0:.{DECIMALS}f}" if float(text) == 0 else text

    def table(self, model, timing, name, what):
        found = libread.table(self.library, timing, name)
        if found is None:
            model.fail(f"{what} has no {name}")
        return found

    def delay(self, model, timing, name, what):
        found = self.table(model, timing, name, what)
        if len(found.shape) != 2 or min(found.shape) < 2:
            model.fail(f"{what}: {name} of shape {found.shape} has no entry [1][1]")
        return self.ns(found.entry(1, 1))

    def limit(self, model, timing, what):
        tables = [libread.table(self.library, timing, name) for name in ("rise_constraint", "fall_constraint")]
        tables = [found for found in tables if found is not None]
        if not tables:
            model.fail(f"{what} has neither rise_constraint nor fall_constraint")
        return max(found.largest() for found in tables)

    def paths(self, model):
        pin = libread.pin(model.cell, model.output)
        lines = []
        seen = set()
        for timing in pin.find("timing"):
            related = timing.get("related_pin")
            kind = timing.get("timing_type", "combinational")
            what = f"{kind} arc of {pin.name} from {related}"
            if (related, kind) not in model.arcs:
                model.fail(f"the model has no path for the {what}")
            if (related, kind) in seen:
                model.fail(f"the {what} is given twice")
            seen.add((related, kind))
            edge, data, transitions = model.arcs[related, kind]
            for transition in ("rise", "fall"):
                if transition not in transitions and timing.find(f"cell_{transition}"):
                    model.fail(f"the {what} has cell_{transition}, but the model's {pin.name} cannot {transition} on it")
            delays = [self.delay(model, timing, f"cell_{transition}", what) for transition in transitions]
            value = delays[0] if len(delays) == 1 else f"({', '.join(delays)})"
            lines.append(f"({edge} {related} => ({pin.name} +: {data})) = {value};")
        for related, kind in model.arcs:
            if (related, kind) not in seen:
                model.fail(f"{pin.name} has no {kind} arc from {related}")
        return lines

    def checks(self, model, inputs):
        lines = []
        clock = model.clock
        for name in inputs:
            pin = libread.pin(model.cell, name)
            groups = {}
            for timing in pin.find("timing"):
                related = timing.get("related_pin")
                kind = timing.get("timing_type", "combinational")
                # a pulse width is the pin's own and may name the pin itself
                against = related == clock or kind == "min_pulse_width" and related == name
                if not against or kind not in model.checks.get(name, ()):
                    model.fail(f"pin {name} has a {kind} check against {related}, which the model does not take")
                if kind in groups:
                    model.fail(f"pin {name} has {kind} twice")
                groups[kind] = timing

            for side, edge in (("rising", "posedge"), ("falling", "negedge")):
                setup, hold = groups.get(f"setup_{side}"), groups.get(f"hold_{side}")
                if (setup is None) != (hold is None):
                    have, lack = ("setup", "hold") if hold is None else ("hold", "setup")
                    model.fail(f"pin {name} has {have}_{side} against {clock} but no {lack}_{side}")
                if setup is not None:
                    values = [self.ns(self.limit(model, group, f"{kind} of {name}"))
                              for group, kind in ((setup, f"setup_{side}"), (hold, f"hold_{side}"))]
                    lines.append(f"$setuphold({edge} {clock}, {name}, {values[0]}, {values[1]}, notifier);")

            # a negative limit is illegal in $recovery, $removal and $width, so such a check is written as 0
            for side, edge in (("rising", "posedge"), ("falling", "negedge")):
                for check in ("recovery", "removal"):
                    group = groups.get(f"{check}_{side}")
                    if group is not None:
                        value = max(0.0, self.limit(model, group, f"{check}_{side} of {name}"))
                        lines.append(f"${check}({model.release[name]} {name}, {edge} {clock}, {self.ns(value)});")

            group = groups.get("min_pulse_width")
            if group is not None:
                for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    found = libread.table(self.library, group, table)
                    if found is not None:
                        lines.append(f"$width({edge} {name}, {self.ns(max(0.0, found.largest()))});")
                if not group.find("rise_constraint") and not group.find("fall_constraint"):
                    model.fail(f"min_pulse_width of {name} has neither rise_constraint nor fall_constraint")
        return lines

    def module(self, cell):
        model, inputs, outputs = model_of(cell)
        specify = self.paths(model) + self.checks(model, inputs)
        registers = model.registers + (["notifier"] if any("notifier" in line for line in specify) else [])

        lines = ["`celldefine", f"module {cell.name} ({', '.join(inputs + outputs)});"]
        lines += [f"  input {name};" for name in inputs]
        lines += [f"  output {name};" for name in outputs]
        lines.append("")
        lines += [f"  reg {name};" for name in registers]
        lines.append("")
        lines += [f"  {line}" for line in model.behaviour]
        lines += ["", f"  buf ({model.output}, {model.state});", ""]
        lines += ["  specify"] + [f"    {line}" for line in specify] + ["  endspecify"]
        lines += ["endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"


def models(library, shown):
    cells = libread.cells(library)
    if not cells:
        raise ModelError(f"{library.source}: library {library.name} has no cells")
    names = [cell.name for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ModelError(f"{library.source}: cells given more than once: {', '.join(twice)}")
    writer = Writer(library)
    modules = [writer.module(cell) for cell in cells]
    header = [f"// generated from {shown} by {COMMAND}; edit the Liberty, not this file", "`timescale 1ns/1ps", ""]
    return "\n".join(header) + "\n" + "\n".join(modules), len(modules)


def shown_path(source):
    # the header must read the same on every machine, so an absolute path is cut back
    path = Path(source)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: {COMMAND} LIB OUT", file=sys.stderr)
        return 2
    source, out = argv
    try:
        text, count = models(libread.read(source), shown_path(source))
    except (LibertyError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(out)
    try:
        write(out, text)
    except OSError as error:
        print(f"error: {out} cannot be written: {error.strerror}", file=sys.stderr)
        return 1
    print(f"{out}: {count} models from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
