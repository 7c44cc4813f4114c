import pytest

from roltile.place import centroid, rows
from roltile.place.grid import DUMMY, TERMINATION, PlaceError, bit_label, core_for, label_bit


@pytest.mark.parametrize("bits", [4, 6, 8])
def test_every_centroid_on_the_centre(bits):
    placement = centroid.place(bits, core_for(bits))
    for bit in range(bits):
        assert placement.centroid_offset(bit_label(bit)) == (0, 0), bit
        assert len(placement.units(bit_label(bit))) == 2 ** bit


@pytest.mark.parametrize("bits", [4, 6, 8])
def test_pairs_are_point_symmetric(bits):
    placement = centroid.place(bits, core_for(bits))
    last = placement.size - 1
    for (row, column), owner in placement.sites.items():
        if label_bit(owner) is not None:
            assert placement.sites[(last - row, last - column)] == owner


def test_bit_zero_on_the_centre():
    placement = centroid.place(8)
    assert placement.sites[(9, 9)] == "b0"


def test_termination_and_dummies():
    placement = centroid.place(8)
    assert placement.size == 19
    assert placement.units(TERMINATION) == [(1, 17)]
    dummies = placement.units(DUMMY)
    assert len(dummies) == 4 * 18 + 33
    assert (17, 1) in dummies
    ring = {site for site in placement.sites if 0 in site or 18 in site}
    assert ring <= set(dummies)


def test_no_dummy_in_a_strapped_row():
    placement = centroid.place(8)
    for row in range(2, 17):
        owners = [placement.sites[(row, column)] for column in range(1, 18)]
        assert all(label_bit(owner) is not None for owner in owners), row


def test_columns_within_their_net_count():
    placement = centroid.place(8)
    counts = [len(placement.column_nets(column)) for column in range(placement.size)]
    assert max(counts) <= 10
    assert placement.column_nets(0) == []


def test_column_one_over_its_count_refused():
    worst = max(len(centroid.place(8).column_nets(column)) for column in range(19))
    centroid.place(8, max_nets=worst)
    with pytest.raises(PlaceError, match="over the limit"):
        centroid.place(8, max_nets=worst - 1)


def test_every_bit_spread_over_the_core():
    placement = centroid.place(8)
    for bit in range(3, 8):
        units = placement.units(bit_label(bit))
        assert len({row for row, _ in units}) >= 3, bit
        assert len({column for _, column in units}) >= 3, bit


@pytest.mark.parametrize("bits, core", [(9, 17), (7, 17), (8, 15), (5, 5)])
def test_a_bit_count_that_does_not_fit_names_it(bits, core):
    with pytest.raises(PlaceError, match=f"N = {bits}"):
        centroid.place(bits, core)


@pytest.mark.parametrize("core", [16, 2, "17", True])
def test_bad_core_refused(core):
    with pytest.raises(PlaceError):
        centroid.place(8, core)


@pytest.mark.parametrize("bits", [1, 17, 8.0, None])
def test_bad_bit_count_refused(bits):
    with pytest.raises(PlaceError):
        centroid.place(bits, 17)


def test_row_order_baseline():
    placement = rows.place(8)
    assert [placement.sites[(2, column)] for column in range(1, 18)] == ["b7"] * 17
    assert placement.sites[(16, 17)] == "b0"
    for bit in range(8):
        assert len(placement.units(bit_label(bit))) == 2 ** bit
    assert placement.centroid_offset("b7") != (0, 0)
    assert placement.units(TERMINATION) == centroid.place(8).units(TERMINATION)


@pytest.mark.parametrize("bits", [4, 6, 8])
def test_termination_takes_no_bit_line(bits):
    placement = centroid.place(bits, core_for(bits))
    column = placement.size - 2
    assert TERMINATION not in placement.column_nets(column)
    worst = max(len(placement.column_nets(index)) for index in range(placement.size))
    centroid.place(bits, core_for(bits), max_nets=worst)
    rows.place(bits, core_for(bits), max_nets=max(len(rows.place(bits, core_for(bits)).column_nets(index)) for index in range(placement.size)))
