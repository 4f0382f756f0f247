* @TAG@: @ARC@, input @FIRST@ then @INEDGE@ after @DWELL@ s, slew @SLEW@ s, load @LOAD@ F
@ALTERS@
alter @cload[capacitance] = @LOAD@
let @TAG@_cload = @cload[capacitance]
echo readback @TAG@_cload $&@TAG@_cload
unlet @TAG@_cload
tran @STEP@ @STOP@ 0 @STEP@
meas tran @TAG@_delay trig v(@INPUT@) val=@IN@ td=@T3@ @INEDGE@=1 targ v(@OUTPUT@) val=@OUT@ td=@T3@ @OUTEDGE@=1
meas tran @TAG@_slew trig v(@OUTPUT@) val=@FROM@ td=@T3@ @OUTEDGE@=1 targ v(@OUTPUT@) val=@TO@ td=@T3@ @OUTEDGE@=1
meas tran @TAG@_start find v(@OUTPUT@) at=@T1@
meas tran @TAG@_hold find v(@OUTPUT@) at=@T3@
meas tran @TAG@_end find v(@OUTPUT@) at=@TEND@
destroy all
