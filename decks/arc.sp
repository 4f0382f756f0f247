* @TITLE@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option method=gear reltol=@RELTOL@
.param vdd=@VDD@

VPWR vpwr 0 {vdd}
@SOURCES@
Cload @OUTPUT@ 0 1f
Xdut @PORTS@ @CELL@

.control
set num_threads=1
@POINTS@
.endc
.end
