def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs the PDK, Magic and signoff extract on this machine")
