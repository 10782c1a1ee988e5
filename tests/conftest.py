def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the IHP SG13G2 models")
    config.addinivalue_line("markers", "drc: runs the kit's KLayout DRC deck")
