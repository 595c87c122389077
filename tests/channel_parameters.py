import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from pbs_model import Parameters  # noqa: E402


def parameters(**changes):
    values = dict(
        rin=[160e3, 80e3, 40e3, 20e3, 10e3],
        rf=640e3,
        cf=1e-16,
        c_vg=1e-16,
        ota_gain=1e7,
        ota_gbw=1e12,
        ota_p2=1e14,
        r_slow=1.2e9,
        r_fast=30e6,
        c_int=10e-12,
        gm=[15.6e-6] * 5,
    )
    values.update(changes)
    return Parameters(**values)
