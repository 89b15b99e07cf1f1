import klayout.db as db
import pytest

from juxtreg import template
from juxtreg.draw import Cell, LayoutError
from juxtreg.route import METAL, POLY, Node, Router, route

# an inverter driving a second inverter: Y joins the first pair's drains to the second gate
CHAIN = "VSS/VDD A/A Y/Y | VSS/VDD Y/Y Z/Z"


def layer(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*template.LAYERS[name]))).merged()


def assert_pin_run(cell, first, last, track):
    """The pin along a track from column first to last, grown toward the track above."""
    layout, top = cell.build()
    pin = layer(layout, top, "Metal1.pin")
    x0, y = cell.point((first, f"t{track}"))
    x1, _ = cell.point((last, f"t{track}"))
    assert pin.interacting(db.Region(db.Box(x0, y, x1, y + 1))).bbox() == db.Box(x0 - 80, y - 80, x1 + 80, y + 130)


def test_chain_routes_in_poly_and_metal1():
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    router = route(cell)
    assert set(router.trees) == {"A", "Y", "Z"}
    tree = router.trees["Y"]
    # both drains of the first inverter and the gate of the second
    assert Node(METAL, 2, 0) in tree
    assert Node(METAL, 2, cell.track_count() + 1) in tree
    assert Node(POLY, 4, 1) in tree or Node(POLY, 4, cell.track_count()) in tree
    layout, top = cell.build()
    assert layer(layout, top, "Metal2").is_empty()


def test_contacts_keep_off_the_diffusion():
    # NMOS top 1.13 um and PMOS bottom 2.44 um: a contact with its 0.30 um pad needs its centre at
    # 1.13 + 0.07 + 0.15 = 1.35 um or more (Gat.d) and 2.44 - 0.07 - 0.15 = 2.22 um or less, so of the
    # tracks at 0.91 + 0.34 k only t3 (1.59) and t4 (1.93) take one on a diffusion column
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    router = Router(cell)
    assert [cell.yof(f"t{track}") for track in range(1, 7)] == [910, 1250, 1590, 1930, 2270, 2610]
    assert sorted(track for column, track in router.contact_nodes if column == 2) == [3, 4]
    # bare poly keeps Gat.d too: t2 (1.25 - 0.065 = 1.185 against 1.20) is out, t5 (2.27 + 0.065 = 2.335
    # against 2.37) is in, t6 is out; the lanes under and over the rows (0 and 7) pass every column
    assert sorted(track for column, track in router.poly_nodes if column == 2) == [0, 3, 4, 5, 7]


def test_gate_owns_the_poly_beside_its_row():
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    router = Router(cell)
    # the gate end reaches 1.13 + 0.18 um; another net's poly keeps Gat.b from it, so t1 and t2 are the gate's
    assert router.reserved[Node(POLY, 1, 1)] == "A"
    assert router.reserved[Node(POLY, 1, 2)] == "A"
    assert Node(POLY, 1, 3) not in router.reserved
    assert router.reserved[Node(POLY, 1, 6)] == "A"


def test_supply_in_the_other_row_reaches_a_tie():
    cell = Cell("ju_case_tie")
    cell.row("VSS/VDD A/A Y/Y B/B VDD/VDD")
    router = route(cell)
    assert "VDD#0" in router.trees
    tree = router.trees["VDD#0"]
    assert Node(METAL, 4, 0) in tree
    assert any(node in tree for node in [Node(METAL, 0, cell.track_count() + 1), Node(METAL, 4, cell.track_count() + 1)])


def test_supply_with_no_tie():
    cell = Cell("ju_case_tie")
    cell.row("VSS/Y A/A VDD/Y")
    with pytest.raises(LayoutError, match="VDD in the n row of column 2 has no tie"):
        Router(cell)


def test_closed_net_fails_with_its_name():
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    router = Router(cell)
    router.contact_nodes.clear()
    router.poly_nodes = {(column, track) for column, track in router.poly_nodes if column != 4}
    for track in range(0, cell.track_count() + 2):
        router.reserved.setdefault(Node(METAL, 4, track), "Z")
    with pytest.raises(LayoutError, match="net Y cannot be routed"):
        router.run()


def test_pin_held_for_its_net():
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    router = route(cell, pins={"Y": (2, 4, 3, 1)})
    tree = router.trees["Y"]
    assert all(Node(METAL, index, 3) in tree for index in (2, 3, 4))
    others = set().union(*(tree for name, tree in router.trees.items() if name != "Y"))
    assert not any(Node(METAL, index, 4) in others for index in (2, 3, 4))
    assert_pin_run(cell, 2, 4, 3)


@pytest.mark.parametrize("spec, message", [
    ({"Q": (2, 4, 3, 1)}, "pin Q is no net"),
    # a pin grows toward the row level beside its edge track, here onto the contacts of the rails
    ({"Y": (2, 4, 6, 1)}, "pin Y overlaps VDD at column 3"),
    ({"Y": (2, 4, 1, -1)}, "pin Y overlaps VSS at column 3"),
    ({"Y": (2, 4, 9, 1)}, "pin Y is on track 9, and the cell has tracks 1 to 6"),
    ({"Y": (2, 4, 0, 1)}, "pin Y is on track 0, and the cell has tracks 1 to 6"),
    ({"Y": (2, 4, 3, 2)}, "grows to side 2"),
    ({"Y": (4, 6, 3, 1)}, "pin Y runs over columns 4 to 6, and the cell has columns 0 to 5"),
    ({"Y": (-1, 2, 3, 1)}, "pin Y runs over columns -1 to 2"),
    ({"Y": (2, 4, 3, 1), "A": (3, 5, 4, 1)}, "pin A overlaps Y"),
])
def test_bad_pins(spec, message):
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    with pytest.raises(LayoutError, match=message):
        route(cell, pins=spec)


def test_gate_on_a_supply_reaches_a_tie():
    # a pull-up held on: two PMOS in series with their gates on VSS, wired to the VSS tie of the NMOS row
    cell = Cell("ju_case_pullup")
    cell.row("VSS/VDD A/VSS ./. B/VSS Y/Y")
    router = route(cell)
    tree = router.trees["VSS#gates"]
    assert Node(METAL, 0, 0) in tree
    assert {Node(POLY, 1, cell.track_count()), Node(POLY, 3, cell.track_count())} <= tree


def test_gate_on_a_supply_with_no_tie():
    cell = Cell("ju_case_pullup")
    cell.row("A/A Y/VSS Z/Z")
    with pytest.raises(LayoutError, match="gate on VSS has no tie"):
        route(cell)


def test_poly_reaches_a_lane_only_past_no_diffusion():
    # a narrow PMOS leaves t6 open to poly on its diffusion column, but the step from there to the upper
    # lane would cross that column's diffusion; on a gate column, or a column empty in that row, it is open
    cell = Cell("ju_case_narrow")
    cell.row("VSS/VDD A/A Y/Y | x/x", widths={1: (150, 150)})
    router = Router(cell)
    top = cell.track_count()
    assert (2, top) in router.poly_nodes
    assert not router.climbs(2, top, top + 1) and not router.climbs(2, 1, 0)
    assert router.climbs(1, top, top + 1) and router.climbs(3, top, top + 1) and router.climbs(3, 1, 0)
    assert router.climbs(2, 3, 4)


def test_drawn_wire_joins_only_open_steps():
    # a net that holds a node on t6 and the lane node above it on a diffusion column, each reached from
    # elsewhere, is not drawn with poly between them over the diffusion
    cell = Cell("ju_case_narrow")
    cell.row("VSS/VDD A/A Y/Y | x/x", widths={1: (150, 150)})
    router = Router(cell)
    top = cell.track_count()
    router.trees = {"Y": {Node(POLY, 2, top), Node(POLY, 2, top + 1), Node(POLY, 3, top + 1)}}
    router.vias = {"Y": set()}
    router.draw()
    spans = [(start, end) for net, start, end in cell.polys]
    assert (cell.point((2, f"t{top}")), cell.point((2, "lane_p"))) not in spans
    assert (cell.point((2, "lane_p")), cell.point((3, "lane_p"))) in spans


def test_seed_shuffles_the_first_order_and_repeats():
    orders = {}
    for seed in (None, 1, 1, 2):
        cell = Cell("ju_case_chain")
        cell.row(CHAIN)
        router = route(cell, seed=seed)
        # trees are kept in the order in which the first pass routed the nets
        order = list(router.trees)
        assert orders.setdefault(seed, order) == order
    assert orders[None] == ["A", "Y", "Z"]
    assert orders[1] == ["Y", "Z", "A"]
    # the chain has one way to route, which every order finds
    trees = []
    for seed in (None, 2):
        cell = Cell("ju_case_chain")
        cell.row(CHAIN)
        trees.append(route(cell, seed=seed).trees)
    assert trees[0] == trees[1]


def test_late_pin_laid_on_free_nodes_of_its_net():
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    # Y runs up column 2 and along track 3 to the second gate; the track above it is free
    router = route(cell, late_pins={"Y": (2, 4, 3, 1)})
    assert all(Node(METAL, index, 3) in router.trees["Y"] for index in (2, 3, 4))
    assert_pin_run(cell, 2, 4, 3)


@pytest.mark.parametrize("spec, message", [
    # Z at column 5 reaches track 3, but Y's wire holds columns 3 and 4 on it
    ({"Z": (3, 5, 3, 1)}, "pin Z placed after routing overlaps Y at column 3"),
    # Y's Metal1 on track 5 is only at column 2
    ({"Y": (3, 4, 5, 1)}, "pin Y placed after routing does not touch its net on track 5"),
    ({"Y": (2, 4, 9, 1)}, "pin Y is on track 9, and the cell has tracks 1 to 6"),
    ({"Q": (2, 4, 3, 1)}, "pin Q is no net"),
])
def test_bad_late_pins(spec, message):
    cell = Cell("ju_case_chain")
    cell.row(CHAIN)
    with pytest.raises(LayoutError, match=message):
        route(cell, late_pins=spec)


@pytest.mark.parametrize("pins, late", [({"Y": (1, 3, 1, -1)}, {}), ({}, {"Y": (1, 3, 1, -1)})])
def test_pin_grown_to_its_contact_leaves_no_notch(pins, late):
    # Y's pin on track 1, grown toward the NMOS contact of Y at column 2 between two gates: the gap between
    # the pin and the contact's landing is under M1.b and must be filled
    cell = Cell("ju_case_chain")
    cell.row("VSS/VDD A/A Y/Y A/A VSS/VDD | VSS/VDD Y/Y Z/Z")
    route(cell, pins=pins, late_pins=late)
    layout, top = cell.build()
    metal1 = layer(layout, top, "Metal1")
    assert metal1.notch_check(180).count() == 0
    assert metal1.space_check(180).count() == 0
