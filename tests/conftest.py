# ----------------------------------------------------------------------------
# conftest.py   markers of the test suite
# ----------------------------------------------------------------------------


def pytest_configure(config):
    config.addinivalue_line("markers", "hdl21: needs the Hdl21 writer, so it is left out by make NETLIST=plain test")
