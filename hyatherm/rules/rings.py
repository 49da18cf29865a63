"""Guard rings around pairs and PNP arrays"""

# GDS property attribute that marks an instance which must sit inside a closed tap ring
TAG = 1
KINDS = ("pair", "pnp8")


def tag(instance, kind):
    """Mark a placed instance as a pair or a PNP array, so that the ring rule looks for its ring."""
    if kind not in KINDS:
        raise ValueError(f"ring tag must be one of {', '.join(KINDS)}, not {kind}")
    instance.set_property(TAG, kind)
    return instance
