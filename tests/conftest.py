def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the sky130 kit (fails, never skips, without them)")
