.param wobbit_tox = 4.3e-9
