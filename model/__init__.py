from .params import Params, Ring, nominal, parametric_ring, rp_for_k
