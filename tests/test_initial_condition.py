import pytest

from pipit_tcam.sim.bench import CheckError, initial_condition, pair_levels


def test_storage_node_gets_its_line():
    assert initial_condition("xdut.xr0b3_v1", "1*vdd") == ".ic v(xdut.xr0b3_v1)={1*vdd}"


@pytest.mark.parametrize("node", ["xreplica.v0", "xdut.xreplica3_v0", "xdut.xr4b0.replica_m1", "XREPLICA.V0", ""])
def test_replica_node_is_refused(node):
    with pytest.raises(CheckError):
        initial_condition(node, "vdd")


def test_names_that_only_contain_the_letters_pass():
    assert initial_condition("xdut.xrep_v0", "0") == ".ic v(xdut.xrep_v0)={0}"


def test_pair_levels_follow_the_nand_encoding():
    assert pair_levels("xa0_", 1, "1") == {"xa0_v1": 1, "xa0_vb1": 0, "xa0_m1": 0, "xa0_mb1": 1}
    assert pair_levels("xa0_", 0, "X") == {"xa0_v0": 0, "xa0_vb0": 1, "xa0_m0": 1, "xa0_mb0": 0}


def test_pair_levels_refuse_a_symbol_that_is_not_stored():
    with pytest.raises(CheckError):
        pair_levels("xa0_", 0, "2")
