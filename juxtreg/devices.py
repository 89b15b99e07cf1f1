"""The transistors that a cell's columns describe, for comparison with its schematic."""

from dataclasses import dataclass

from juxtreg.geometry import LayoutError


@dataclass
class Device:
    name: str
    row: str
    gate: str
    left: str
    right: str
    width: int
    length: int
    x: int


class Devices:
    def devices(self):
        found = []
        counter = {"n": 0, "p": 0}
        for row, side in (("n", 0), ("p", 1)):
            for position, column in enumerate(self.columns):
                if column.kind != "gate" or column.nets[side] is None:
                    continue
                left, right = self.columns[position - 1], self.columns[position + 1]
                if left.nets[side] is None or right.nets[side] is None:
                    raise LayoutError(f"{self.name}: gate column {position} has no diffusion beside it in row {row}")
                width = column.widths[side] or self.widths[row]
                counter[row] += 1
                found.append(Device(f"M{row.upper()}{counter[row]}", row, column.nets[side],
                                    left.nets[side], right.nets[side], width, self.rule.gate_length, column.x))
        return found
