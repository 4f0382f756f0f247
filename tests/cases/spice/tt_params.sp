.param wobbit_tox = 4.1e-9
