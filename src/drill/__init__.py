"""drill-cells: matched layout primitives for IHP SG13G2 and a trimmable CTLE."""


def __getattr__(name):
    # cheap import of the package: generators load only when asked for
    if name == "cc_array":
        from .gen.capbank import cc_array

        return cc_array
    raise AttributeError(f"module 'drill' has no attribute {name!r}")


__all__ = ["cc_array"]
