"""pytest settings for the project's tests."""


def pytest_configure(config):
    # slow: runs a simulation through signoff (minutes); not deselected by default, so
    # `make unit` and CI run it
    config.addinivalue_line("markers", "slow: runs a bench through signoff (minutes); "
                                       "`make unit` runs it")
