from .blocks.code_drv import CodeDriverCell
from .blocks.integrator import CAP_ARRAY, IntegratorCell
from .blocks.ota import OtaCell
from .blocks.outstage import OutstageCell
from .blocks.splitter import SplitterCell
from .primitives.bulk_pair import BulkPair
from .primitives.guard import GuardPair
from .primitives.ladder import LadderArray
from .primitives.mim import MimArray
from .primitives.mirror import CascodeMirror, Mirror
from .primitives.mos import MosFinger
from .sizing.division import Network, Section

PARALLEL_SECTION = Network((Section(output=1, discard=7),))
R2R_SECTIONS = Network((Section(output=0, discard=1, series=2), Section(output=1, discard=1)), r2r=True)
SIX_R2R_SECTIONS = Network((Section(output=0, discard=1, series=2),) * 5 + (Section(output=1, discard=1),),
                           r2r=True)


def standalone_cells() -> dict:
    """Stand-alone cells that sign-off checks for each primitive."""
    cells = [
        MosFinger("prim_mos", "nfet_01v8_lvt", w=1.0, l=0.5, fingers=4),
        MosFinger("prim_mos_p", "pfet_01v8_lvt", w=0.435, l=0.35, fingers=1),
        LadderArray("prim_ladder_par", PARALLEL_SECTION, w=1.0, l=8.0),
        LadderArray("prim_ladder_r2r", R2R_SECTIONS, w=1.0, l=8.0),
        LadderArray("prim_ladder_rows", SIX_R2R_SECTIONS, w=0.975, l=4.0, per_row=3),
        GuardPair("prim_guard", MosFinger("guard_pfet", "pfet_01v8_lvt", w=1.0, l=1.0, fingers=2)),
        Mirror("prim_mirror", "pfet_01v8_lvt", w=2.0, l=2.0, inputs=1, outputs=4, guard=True),
        CascodeMirror("prim_cascode", "nfet_01v8_lvt", w=1.0, l=4.0, l_cascode=1.0, regulated=True),
        BulkPair("prim_bulk_pair", w=2.0, l=2.0),
        MimArray("prim_mim", rows=4, columns=4, w=20.0, l=20.0),
        MimArray("prim_mim_dummy", rows=2, columns=2, w=20.0, l=20.0, dummy_ring=True),
    ]
    return {cell.name: cell for cell in cells}


def blocks() -> dict:
    """Blocks of the integrator; those without a layout yet write only their schematic."""
    cells = [SplitterCell(), OtaCell(), CAP_ARRAY, OutstageCell(), CodeDriverCell(), IntegratorCell()]
    return {cell.name: cell for cell in cells}
