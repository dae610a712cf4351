"""The DICE core's storage nodes, shared by the characteriser, the benches and the spacing deck."""

# node levels by stored value: 1 is va = vb = 1
DICE = {1: {"va": 1, "va_b": 0, "vb": 1, "vb_b": 0}, 0: {"va": 0, "va_b": 1, "vb": 0, "vb_b": 1}}

# pairs of storage nodes that flip the core when struck together, by stored value
DICE_PAIRS = {
    1: {frozenset(pair) for pair in (("va", "vb"), ("va_b", "vb_b"), ("va_b", "vb"), ("vb_b", "va"))},
    0: {frozenset(pair) for pair in (("va", "vb"), ("va_b", "vb_b"), ("va", "va_b"), ("vb", "vb_b"))},
}
