# ----------------------------------------------------------------------------
# conftest.py   markers and order of the test suite
# ----------------------------------------------------------------------------
import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "hdl21: needs the Hdl21 writer, so it is left out by make NETLIST=plain test")
    config.addinivalue_line("markers", "long: runs far longer than the rest, so it is started first")


# pytest-xdist hands out the tests in this order, so the longest one starts
# on the first worker while the others share the rest.
def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)
