"""The router: paths and via stacks drawn on the grid, a route that meets another net refused."""

import pytest

from gruel.devices import Shapes
from gruel.route import RouteError, Router


def router_with(layer, box, net=None):
    shapes = Shapes()
    shapes.box(layer, *box)
    router = Router(shapes)
    if net:
        router.own(layer, box, net)
    return shapes, router


def test_path_draws_one_box_a_step():
    shapes = Shapes()
    Router(shapes).path("A", "met2", [(0, 0), (0, 5000), (3000, 5000)])
    assert shapes.boxes["met2"] == [(-150, -150, 150, 5150), (-150, 4850, 3150, 5150)]


def test_crossing_another_net_is_refused():
    _, router = router_with("met2", (-1000, 2000, 1000, 2300), "B")
    with pytest.raises(RouteError, match=r"route A on met2 .* would cross net B"):
        router.path("A", "met2", [(0, 0), (0, 5000)])


def test_crossing_unknown_metal_is_refused():
    _, router = router_with("met3", (-1000, 2000, 1000, 2300))
    with pytest.raises(RouteError, match="would cross another net"):
        router.path("A", "met3", [(0, 0), (0, 5000)])


def test_crossing_on_another_layer_is_allowed():
    shapes, router = router_with("met3", (-1000, 2000, 1000, 2300), "B")
    router.path("A", "met2", [(0, 0), (0, 5000)])
    assert len(shapes.boxes["met2"]) == 1


def test_meeting_its_own_net_is_allowed():
    shapes, router = router_with("met2", (-1000, 2000, 1000, 2300), "A")
    router.path("A", "met2", [(0, 0), (0, 5000)])
    assert len(shapes.boxes["met2"]) == 2


@pytest.mark.parametrize("gap, refused", [(135, True), (140, False)])
def test_spacing_just_under_and_at_the_rule(gap, refused):
    # m2.2 asks 0.14 um between two met2 nets
    _, router = router_with("met2", (150 + gap, 0, 1000, 5000), "B")
    if refused:
        with pytest.raises(RouteError):
            router.path("A", "met2", [(0, 0), (0, 5000)])
    else:
        router.path("A", "met2", [(0, 0), (0, 5000)])


def test_a_route_that_needs_a_via():
    # met2 up to met4: via2 and via3 with their pads on met2, met3 and met4
    shapes = Shapes()
    router = Router(shapes)
    router.path("A", "met2", [(0, 0), (0, 2000)])
    router.via("A", 0, 2000, "met2", "met4")
    router.path("A", "met4", [(0, 2000), (4000, 2000)])
    assert shapes.boxes["via2"] == [(-100, 1900, 100, 2100)]
    assert shapes.boxes["via3"] == [(-100, 1900, 100, 2100)]
    assert (-250, 1750, 250, 2250) in shapes.boxes["met3"]  # 0.25 um2, above m3.6
    assert any(b[0] <= -100 and b[2] >= 100 for b in shapes.boxes["met4"])


def test_a_via_next_to_another_net_is_refused():
    _, router = router_with("met3", (400, -1000, 800, 1000), "B")
    with pytest.raises(RouteError, match="on met3"):
        router.via("A", 0, 0, "met2", "met3")


@pytest.mark.parametrize("points, message", [
    ([(0, 0), (1000, 1000)], "not horizontal or vertical"),
    ([(0, 0)], "two points"),
    ([(0, 0), (0, 1002)], "off the 5 nm grid"),
])
def test_bad_paths(points, message):
    with pytest.raises(RouteError, match=message):
        Router(Shapes()).path("A", "met2", points)


def test_bad_layers():
    with pytest.raises(RouteError, match="expected one of"):
        Router(Shapes()).path("A", "poly", [(0, 0), (0, 1000)])
    with pytest.raises(RouteError, match="expected a metal below another"):
        Router(Shapes()).via("A", 0, 0, "met3", "met2")
    with pytest.raises(RouteError, match="under the layer's minimum"):
        Router(Shapes()).path("A", "met3", [(0, 0), (0, 1000)], width=200)
