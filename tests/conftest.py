def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the IHP SG13G2 models")
