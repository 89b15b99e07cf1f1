from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from juxtreg.rules import nm
from juxtreg.techcheck import ruled, ruled_area, unwrap

db_unit = 1e-9
grid = nm("grid")
transistor_channel_width_sizing = 1

# kit layers (sg13g2.lyp)
output_map = {
    l_nwell: (31, 0),
    l_ndiffusion: (1, 0),
    l_nplus: (1, 0),
    l_poly: (5, 0),
    l_ndiff_contact: (6, 0),
    l_pdiff_contact: (6, 0),
    l_poly_contact: (6, 0),
    l_metal1: (8, 0),
    l_metal1_label: (8, 25),
    l_metal1_pin: (8, 2),
    l_via1: (19, 0),
    l_metal2: (10, 0),
    l_metal2_label: (10, 25),
    l_metal2_pin: (10, 2),
    l_abutment_box: (189, 4),
}

# lclayout draws no implant of its own. pSD is written as a copy of the p diffusion and
# p tap, so it marks the device type but lacks the pSD.c and pSD.i enclosures. The p
# diffusion encloses its contacts by Cnt.g2 so that the copy still meets that rule.
output_map[l_pdiffusion] = [(1, 0), (14, 0)]
output_map[l_pplus] = [(1, 0), (14, 0)]

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    l_metal2: "hv",
}

pin_layer = l_metal1
power_layer = [l_metal1]
connectable_layers = {l_nwell, l_pwell}

# spacing
# pwell is no mask layer here but the area where substrate ties may go, so it keeps NW.f from NWell
min_spacing = {
    (l_ndiffusion, l_ndiffusion): ruled("Act.b"),
    (l_pdiffusion, l_pdiffusion): ruled("Act.b"),
    (l_ndiffusion, l_pdiffusion): ruled("Act.b"),
    (l_ndiffusion, l_pplus): ruled("Act.b"),
    (l_pdiffusion, l_nplus): ruled("Act.b"),
    (l_nwell, l_nwell): ruled("NW.b"),
    (l_nwell, l_pwell): ruled("NW.f"),
    (l_nwell, l_pplus): ruled("NW.f"),
    (l_nwell, l_ndiffusion): ruled("NW.d"),
    (l_poly, l_poly): ruled("Gat.b"),
    (l_poly, l_ndiffusion): ruled("Gat.d"),
    (l_poly, l_pdiffusion): ruled("Gat.d"),
    (l_poly, l_ndiff_contact): ruled("Cnt.f"),
    (l_poly, l_pdiff_contact): ruled("Cnt.f"),
    (l_ndiffusion, l_poly_contact): ruled("Cnt.e"),
    (l_pdiffusion, l_poly_contact): ruled("Cnt.e"),
    (l_ndiff_contact, l_ndiff_contact): ruled("Cnt.b"),
    (l_pdiff_contact, l_pdiff_contact): ruled("Cnt.b"),
    (l_ndiff_contact, l_pdiff_contact): ruled("Cnt.b"),
    (l_poly_contact, l_poly_contact): ruled("Cnt.b"),
    (l_ndiff_contact, l_poly_contact): ruled("Cnt.b"),
    (l_pdiff_contact, l_poly_contact): ruled("Cnt.b"),
    (l_metal1, l_metal1): ruled("M1.b"),
    (l_via1, l_via1): ruled("V1.b"),
    (l_metal2, l_metal2): ruled("M2.b"),
}

# enclosure, outer layer first
# lclayout draws square via pads, so every side takes the endcap rule (M1.c1, V1.c1, M2.c1)
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): ruled("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): ruled("Cnt.g2"),
    (l_poly, l_poly_contact): ruled("Cnt.d"),
    (l_metal1, l_ndiff_contact): ruled("M1.c1"),
    (l_metal1, l_pdiff_contact): ruled("M1.c1"),
    (l_metal1, l_poly_contact): ruled("M1.c1"),
    (l_metal1, l_via1): ruled("V1.c1"),
    (l_metal2, l_via1): ruled("M2.c1"),
    (l_nwell, l_pdiffusion): ruled("NW.c"),
    (l_nwell, l_nplus): ruled("NW.e"),
    (l_nplus, l_ndiff_contact): ruled("Cnt.c"),
    (l_pplus, l_pdiff_contact): ruled("Cnt.g2"),
}

# width
minimum_width = {
    l_ndiffusion: ruled("Act.a"),
    l_pdiffusion: ruled("Act.a"),
    l_poly: ruled("Gat.a"),
    l_metal1: ruled("M1.a"),
    l_metal2: ruled("M2.a"),
    l_nwell: ruled("NW.a"),
}

wire_width = {
    l_ndiffusion: ruled("Act.a"),
    l_pdiffusion: ruled("Act.a"),
    l_poly: ruled("Gat.a"),
    l_metal1: ruled("M1.a"),
    l_metal2: ruled("M2.a"),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: ruled("Cnt.a"),
    l_pdiff_contact: ruled("Cnt.a"),
    l_poly_contact: ruled("Cnt.a"),
    l_via1: ruled("V1.a"),
}

minimum_notch = {
    l_ndiffusion: ruled("Act.b"),
    l_pdiffusion: ruled("Act.b"),
    l_poly: ruled("Gat.b"),
    l_metal1: ruled("M1.b"),
    l_metal2: ruled("M2.b"),
    l_nwell: ruled("NW.b"),
}

min_area = {
    l_metal1: ruled_area("M1.d"),
    l_metal2: ruled_area("M2.d"),
}

# devices
gate_length_nmos = ruled("Gat.a1")
gate_length_pmos = ruled("Gat.a2")
gate_extension = ruled("Gat.c")
minimum_gate_width_nfet = ruled("Act.a")
minimum_gate_width_pfet = ruled("Act.a")

# cell rows of sg13g2_stdcell (CoreSite height, Metal1 rail width)
unit_cell_height = 3780
power_rail_width = ruled("M1.a", 440)
minimum_pin_width = ruled("M1.a")

# Gate end caps of mirrored rows must keep Gat.b apart, which is the rule bound of the
# active offset. lclayout keeps other nets clear of a rail by wire width only and places
# its lowest contact row one contact enclosure inside the active. Active is therefore
# moved up until a Via1 on that row keeps its Metal1 pad M1.b clear of the rail.
via1_pad_clearance = power_rail_width // 2 + nm("M1.b") + nm("V1.c1") + nm("V1.a") // 2
transistor_offset_y = ruled("Gat.c + Gat.b/2", max(
    nm("Gat.c") + nm("Gat.b") // 2,
    via1_pad_clearance - nm("Cnt.c") - nm("Cnt.a") // 2,
))

# The gate pitch is the unit cell width. One diffusion contact must fit between two
# gates, so it is the gate length plus a contact and its poly space on both sides.
unit_cell_width = ruled("Gat.a + 2*Cnt.f + Cnt.a")

# vertical tracks on every gate and halfway between gates
routing_grid_pitch_x = unit_cell_width // 2
grid_offset_x = routing_grid_pitch_x

# Horizontal tracks at half the Metal1 line pitch. lclayout's conflict graph keeps wires on
# neighbouring tracks apart, and the finer grid leaves it room to place via pads.
routing_grid_pitch_y = (nm("M1.a") + nm("M1.b")) // 2
grid_offset_y = 0

# Tracks are the two rail centres plus rows centred between the rails, the outer rows
# far enough from the rails for a Via1 pad. lclayout appends the contact rows of every
# transistor to this list in place while it routes.
track_count = (unit_cell_height - 2 * via1_pad_clearance) // routing_grid_pitch_y + 1
first_track = (unit_cell_height - (track_count - 1) * routing_grid_pitch_y) // 2 // grid * grid
grid_ys = [0] + [first_track + index * routing_grid_pitch_y for index in range(track_count)] + [unit_cell_height]

# routing costs per nm (not rules), high on GatPoly and Metal2 to keep them for detours
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 20,
    l_metal1: 1,
    l_metal2: 3,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

# lclayout's SMT solver (Z3) rejects int subclasses, so every ruled value becomes a plain int
# here and its rule name moves to rule_names, where juxtreg.techcheck reads it
rule_names = unwrap(globals())
