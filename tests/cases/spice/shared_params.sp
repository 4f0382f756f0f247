.param wobbit_vth0 = 0.45
