import pytest

from cuecells.layout.route import Rect, RoutingError, Rules, blocked_nodes, Grid, route

PITCH = 500


def pad(layer, x, y, net, half=150):
    return Rect(layer, x - half, y - half, x + half, y + half, net)


def connected(routing, net, terminals):
    """Terminals of net joined by its wires and vias (boxes that overlap or touch, across Via1)."""
    boxes = routing.shapes(net) + terminals
    links = {index: set() for index in range(len(boxes))}
    for a, first in enumerate(boxes):
        for b, second in enumerate(boxes):
            if a == b:
                continue
            same = first.layer == second.layer or "Via1" in (first.layer, second.layer)
            if same and first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1:
                links[a].add(b)
    seen, stack = {len(boxes) - len(terminals)}, [len(boxes) - len(terminals)]
    while stack:
        for b in links[stack.pop()] - seen:
            seen.add(b)
            stack.append(b)
    return all(len(boxes) - len(terminals) + k in seen for k in range(len(terminals)))


def spacing_ok(routing, shapes, rules):
    """No box of one net closer than the layer's spacing to a box of another net."""
    boxes = [box for net in routing.wires for box in routing.wires[net]] + list(shapes)
    for a, first in enumerate(boxes):
        for second in boxes[a + 1:]:
            if first.layer != second.layer or first.net == second.net:
                continue
            space = rules.layers[first.layer].space
            gap_x = max(second.x0 - first.x1, first.x0 - second.x1)
            gap_y = max(second.y0 - first.y1, first.y0 - second.y1)
            if gap_x < space and gap_y < space:
                return False
    return True


def test_router_joins_two_pins():
    terminals = [pad("Metal1", 1000, 1000, "a"), pad("Metal1", 6000, 4000, "a")]
    routing = route({"a": terminals}, [], (0, 0, 8000, 6000), pitch=PITCH)

    assert routing.wires["a"]
    assert connected(routing, "a", terminals)


def test_router_goes_round_a_blockage():
    terminals = [pad("Metal1", 1000, 3000, "a"), pad("Metal1", 7000, 3000, "a")]
    wall_m1 = Rect("Metal1", 3800, 0, 4200, 5200, None)
    wall_m2 = Rect("Metal2", 3800, 0, 4200, 5200, None)
    routing = route({"a": terminals}, [wall_m1, wall_m2], (0, 0, 8000, 6500), pitch=PITCH)

    assert connected(routing, "a", terminals)
    assert spacing_ok(routing, [wall_m1, wall_m2], Rules.from_kit())
    top = max(box.y1 for box in routing.wires["a"])
    assert top > 5200 + Rules.from_kit().layers["Metal1"].space


def test_router_crosses_two_nets_on_two_metals():
    # b runs from the bottom edge to the top edge, so a must cross it on the other metal
    nets = {
        "a": [pad("Metal1", 500, 2000, "a"), pad("Metal1", 7500, 2000, "a")],
        "b": [pad("Metal1", 4000, 500, "b"), pad("Metal1", 4000, 3500, "b")],
    }
    routing = route(nets, [], (0, 300, 8000, 3700), pitch=PITCH)

    rules = Rules.from_kit()
    assert connected(routing, "a", nets["a"])
    assert connected(routing, "b", nets["b"])
    assert spacing_ok(routing, [t for ts in nets.values() for t in ts], rules)
    assert routing.vias["a"] or routing.vias["b"]


def test_router_error_names_the_net():
    # the second pin sits in a closed box of blockage on both metals
    walls = []
    for layer in ("Metal1", "Metal2"):
        walls += [Rect(layer, 4000, 2000, 7000, 2300), Rect(layer, 4000, 4700, 7000, 5000),
                  Rect(layer, 4000, 2000, 4300, 5000), Rect(layer, 6700, 2000, 7000, 5000)]
    nets = {"vbias": [pad("Metal1", 1000, 3500, "vbias"), pad("Metal1", 5500, 3500, "vbias")]}

    with pytest.raises(RoutingError, match="vbias"):
        route(nets, walls, (0, 0, 8000, 7000), pitch=PITCH)


def test_terminal_off_the_grid_is_an_error():
    nets = {"vx": [pad("Metal1", 1250, 1250, "vx", half=100), pad("Metal1", 5000, 5000, "vx")]}

    with pytest.raises(RoutingError, match="vx"):
        route(nets, [], (0, 0, 8000, 7000), pitch=PITCH)


def test_foreign_metal_blocks_nodes_within_spacing():
    rules = Rules.from_kit()
    grid = Grid((0, 0, 5000, 5000), PITCH)
    line = Rect("Metal1", 2000 - 80, 0, 2000 + 80, 5000, "b")

    blocked = blocked_nodes(grid, rules, "a", 200, [line])["Metal1"]
    free = blocked_nodes(grid, rules, "b", 200, [line])["Metal1"]

    assert (4, 3) in blocked
    assert (3, 3) not in blocked
    assert (4, 3) not in free
    assert not blocked_nodes(grid, rules, "a", 200, [line])["Metal2"]


def test_own_metal_near_but_apart_is_blocked():
    rules = Rules.from_kit()
    grid = Grid((0, 0, 5000, 5000), PITCH)
    # own-net line 0.1 um beside the landing at x = 2 um: a notch, not a join
    line = Rect("Metal1", 2245, 0, 2545, 5000, "a")

    blocked = blocked_nodes(grid, rules, "a", 200, [line])["Metal1"]

    assert (4, 2) in blocked
    assert (5, 2) not in blocked


def test_landing_that_grazes_own_metal_is_blocked():
    rules = Rules.from_kit()
    grid = Grid((0, 0, 5000, 5000), PITCH)
    # the landing at x = 2.5 um overlaps this strap's end by 15 nm, but its wire would not
    strap = Rect("Metal1", 0, 2350, 2370, 2650, "a")

    blocked = blocked_nodes(grid, rules, "a", 200, [strap])["Metal1"]

    assert (5, 5) in blocked
    assert (4, 5) not in blocked


def test_width_just_under_the_metal2_minimum_is_refused():
    nets = {"a": [pad("Metal1", 1000, 1000, "a"), pad("Metal1", 3000, 1000, "a")]}

    route(nets, [], (0, 0, 4000, 2000), pitch=PITCH, widths={"a": 200})
    with pytest.raises(ValueError, match="195 nm wide, under the Metal2 minimum 200 nm"):
        route(nets, [], (0, 0, 4000, 2000), pitch=PITCH, widths={"a": 195})


def test_pitch_just_under_landing_and_space_is_refused():
    # a 290 nm via landing and the 210 nm Metal2 space make 500 nm
    nets = {"a": [pad("Metal1", 1000, 1000, "a"), pad("Metal1", 3000, 1000, "a")]}

    route(nets, [], (0, 0, 4000, 2000), pitch=500)
    with pytest.raises(ValueError, match="pitch 495 nm leaves adjacent via landings closer than 210 nm"):
        route(nets, [], (0, 0, 4000, 2000), pitch=495)
