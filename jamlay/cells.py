"""The library's reference instances, signed off alone."""

from .primitives.diffpair import DiffPair
from .primitives.guardring import RingedTransistor

CELLS = {
    "diffpair_cc_n": lambda: DiffPair("diffpair_cc_n", "sg13_hv_nmos", w=4.0, l=1.0, fingers=2, units=4, style="cc"),
    "diffpair_id_p": lambda: DiffPair("diffpair_id_p", "sg13_hv_pmos", w=3.0, l=0.5, fingers=2, units=4, style="id"),
    "ring_ptap": lambda: RingedTransistor("ring_ptap", "ptap", w=1.0),
    "ring_ntap": lambda: RingedTransistor("ring_ntap", "ntap", w=1.0),
}
