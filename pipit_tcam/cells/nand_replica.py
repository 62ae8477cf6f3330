from . import nand_pair

NAME = "tcam_nand_replica"
PORTS = nand_pair.PORTS


def build(plan=nand_pair.Floorplan()):
    """The NAND pair with V tied high and M tied low in both columns, so that its chain
    conducts whenever SL is high, whatever its latches powered up to."""
    return nand_pair.build(plan, name=NAME, tied=True)
