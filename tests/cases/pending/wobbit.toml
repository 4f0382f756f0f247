include = "signoff/wobbit.limits.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[library]
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_2"]

[[rebuilt]]
built = "build/lib/tt_025C_1v80/wobbit__tt_025C_1v80.lib"
