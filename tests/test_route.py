import klayout.db as db
import pytest

from roltile import tech
from roltile.layout import Box, new_layout
from roltile.route.router import RouteError, Router, least_pitch


@pytest.fixture
def router():
    layout = new_layout()
    yield Router(layout.create_cell("top"), {"met2": 0.42})
    del layout


def _shapes(router, name):
    layout = router.cell.layout()
    return db.Region(router.cell.shapes(layout.layer(*tech.LAYERS[name]))).merged()


def test_bundle_draws_one_line_a_net(router):
    router.bundle(["b0", "b1", "b2"], "met2", "y", [0.0, 0.42, 0.84], [(0.0, 10.0)] * 3, 0.28)
    lines = _shapes(router, "met2")
    assert lines.count() == 3
    assert sorted(box.left for box in (polygon.bbox() for polygon in lines.each())) == [-140, 280, 700]


def test_request_that_cannot_fit_names_its_net(router):
    router.path("b3", "met2", [(0.0, 0.0), (0.0, 10.0)], 0.28)
    with pytest.raises(RouteError, match="^b4: .*net b3"):
        router.path("b4", "met2", [(0.42, 5.0), (0.42, 12.0)], 0.28, space=0.2)


def test_spacing_just_held_passes(router):
    router.path("b3", "met2", [(0.0, 0.0), (0.0, 10.0)], 0.28)
    router.path("b4", "met2", [(0.42, 0.0), (0.42, 10.0)], 0.28)


def test_crossing_bundles_on_one_layer_refused(router):
    router.bundle(["b0", "b1"], "met2", "y", [0.0, 0.42], [(0.0, 10.0)] * 2, 0.28)
    with pytest.raises(RouteError, match="^b[56]: "):
        router.bundle(["b5", "b6"], "met2", "x", [4.2, 5.04], [(-2.0, 2.0)] * 2, 0.28)


def test_crossing_on_another_layer_allowed(router):
    router.bundle(["b0", "b1"], "met2", "y", [0.0, 0.42], [(0.0, 10.0)] * 2, 0.28)
    router.bundle(["b5", "b6"], "met1", "x", [4.2, 5.0], [(-2.0, 2.0)] * 2, 0.28)


def test_bundle_too_tight_refused(router):
    with pytest.raises(RouteError, match="b1"):
        router.bundle(["b0", "b1"], "met3", "y", [0.0, 0.5], [(0.0, 10.0)] * 2, 0.3)


def test_off_track_refused(router):
    with pytest.raises(RouteError, match="^b2: .*off its 0.42 um tracks"):
        router.path("b2", "met2", [(0.5, 0.0), (0.5, 10.0)], 0.28)


def test_under_width_and_spacing_refused(router):
    with pytest.raises(RouteError, match="m2.1"):
        router.path("b2", "met2", [(0.0, 0.0), (0.0, 1.0)], 0.1)
    with pytest.raises(RouteError, match="m2.2"):
        router.path("b2", "met2", [(0.0, 0.0), (0.0, 1.0)], 0.28, space=0.1)


def test_diagonal_and_short_requests_refused(router):
    with pytest.raises(RouteError, match="Manhattan"):
        router.path("top", "met4", [(0.0, 0.0), (1.0, 1.0)], 1.0)
    with pytest.raises(RouteError, match="two points"):
        router.path("top", "met4", [(0.0, 0.0)], 1.0)
    with pytest.raises(RouteError, match="no routing layer"):
        router.path("top", "poly", [(0.0, 0.0), (1.0, 0.0)], 1.0)


def test_same_net_may_touch(router):
    router.path("vss", "met4", [(0.0, 0.0), (0.0, 5.0)], 0.5)
    router.path("vss", "met4", [(0.0, 5.0), (5.0, 5.0)], 0.5)


def test_obstacle_respected(router):
    router.obstacle("vss", "met3", Box(0.0, 0.0, 5.0, 5.0))
    with pytest.raises(RouteError, match="^vdd: .*net vss"):
        router.path("vdd", "met3", [(5.5, 0.0), (5.5, 5.0)], 0.5)


def test_via_landings_hold_least_area(router):
    cuts, landings = router.via("vref", "via2", 0.0, 0.0)
    assert landings[1].width * landings[1].height >= tech.rule("met3_area") - 1e-9
    assert landings[0].width * landings[0].height >= tech.rule("met2_area") - 1e-9
    with pytest.raises(RouteError, match="no via layer"):
        router.via("vref", "mcon", 0.0, 0.0)


def test_bad_grid_refused():
    layout = new_layout()
    with pytest.raises(RouteError, match="off the"):
        Router(layout.create_cell("top"), {"met2": 0.4213})
    with pytest.raises(RouteError, match="no routing layer"):
        Router(layout.create_cell("other"), {"capm": 1.0})


def test_least_pitch():
    assert least_pitch("met2", 0.28) == 0.42
    assert least_pitch("met4", 1.0) == 1.3


def test_plain_box_checked_like_a_wire(router):
    router.box("vss", "met3", Box(0.0, 0.0, 5.0, 5.0))
    with pytest.raises(RouteError, match="^top: .*net vss"):
        router.box("top", "met3", Box(5.1, 0.0, 6.0, 1.0))
    router.box("top", "met3", Box(5.3, 0.0, 6.0, 1.0))


@pytest.mark.parametrize("first_wide", [True, False])
def test_larger_spacing_holds_in_either_order(router, first_wide):
    wide = ("a", [(0.0, 0.0), (0.0, 10.0)], 1.0)
    plain = ("b", [(0.5, 0.0), (0.5, 10.0)], None)
    first, second = (wide, plain) if first_wide else (plain, wide)
    router.path(first[0], "met1", first[1], 0.2, space=first[2])
    with pytest.raises(RouteError, match=f"^{second[0]}: .*within 1.0 um"):
        router.path(second[0], "met1", second[1], 0.2, space=second[2])


def test_corner_spacing_is_the_straight_line_distance(router):
    router.path("a", "met1", [(0.0, 0.1), (0.9, 0.1)], 0.2)
    router.path("b", "met1", [(1.2, 0.4), (2.0, 0.4)], 0.2)
    with pytest.raises(RouteError, match="^c: "):
        router.path("c", "met1", [(1.17, -0.17), (2.0, -0.17)], 0.2)


def test_failed_bundle_draws_nothing(router):
    router.obstacle("x", "met2", Box(5.0, 0.0, 6.0, 10.0))
    with pytest.raises(RouteError, match="^c: "):
        router.bundle(["a", "b", "c"], "met2", "y", [4.2, 4.62, 5.04], [(0.0, 5.0)] * 3, 0.28)
    assert _shapes(router, "met2").is_empty()
    router.bundle(["a", "b"], "met2", "y", [3.78, 4.2], [(0.0, 5.0)] * 2, 0.28)


def test_failed_via_draws_nothing(router):
    router.obstacle("x", "met2", Box(0.25, -1.0, 1.0, 1.0))
    with pytest.raises(RouteError, match="^a: met2"):
        router.via("a", "via", 0.0, 0.0)
    assert _shapes(router, "via").is_empty() and _shapes(router, "met1").is_empty()


def test_via_landing_must_hold_the_cut(router):
    with pytest.raises(RouteError, match="^a: met1 landing .*via.4a"):
        router.via("a", "via", 0.0, 0.0, lower=Box(5.0, 5.0, 6.0, 6.0))
    with pytest.raises(RouteError, match="^a: met2 landing .*m2.4"):
        router.via("a", "via", 0.0, 0.0, upper=Box(-0.125, -0.125, 0.125, 0.125))
    router.via("a", "via", 0.0, 0.0, upper=Box(-0.13, -0.13, 0.13, 0.13))


def test_off_grid_point_names_its_net(router):
    with pytest.raises(RouteError, match=r"^a: point \(0.0, 0.001\) is off"):
        router.path("a", "met2", [(0.0, 0.001), (0.0, 1.0)], 0.28)


def test_stack_lands_every_cut(router):
    router.stack("vref", ("via", "via2", "via3"), 0.0, 0.0)
    for cut in ("via", "via2", "via3"):
        assert _shapes(router, cut).count() == 1
    with pytest.raises(RouteError, match="no via layer"):
        router.stack("vref", ("via", "mcon"), 5.0, 5.0)
    router.obstacle("x", "met3", Box(5.3, 4.0, 6.0, 6.0))
    with pytest.raises(RouteError, match="^vref: met3"):
        router.stack("vref", ("via", "via2"), 5.0, 5.0)
    assert _shapes(router, "via").count() == 1
