* @TITLE@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option method=gear reltol=1e-5
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
@STAGES@
.ic @START@

.control
set num_threads=1
@BASES@
@RUNS@
.endc
.end
