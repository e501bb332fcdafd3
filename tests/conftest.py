def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs the PDK, Magic and signoff extract on this machine")
    config.addinivalue_line("markers", "slow: simulates a whole register, over a minute of ngspice")
