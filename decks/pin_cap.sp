* @TITLE@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option method=gear reltol=1e-4
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
@CIRCUITS@

.control
set num_threads=1
@RUNS@
.endc
.end
