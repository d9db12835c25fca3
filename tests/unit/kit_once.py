import functools

from fidal.kit import Kit

CORNER = "tt_025C_1v80"


# splitting the kit Liberty takes seconds; every module shares one; a kit missing from
# PDK_ROOT raises KitError, which names the path, so every test that needs it fails
@functools.cache
def kit():
    return Kit()
