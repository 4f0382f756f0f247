* @TAG@: @ARC@, slew @SLEW@ s, load @LOAD@ F
@ALTERS@
alter @cload[capacitance] = @LOAD@
let @TAG@_cload = @cload[capacitance]
echo readback @TAG@_cload $&@TAG@_cload
tran @STEP@ @STOP@ 0 @STEP@
meas tran @TAG@_delay1 trig v(@INPUT@) val=@IN1@ rise=1 targ v(@OUTPUT@) val=@OUT1@ @EDGE1@=1
meas tran @TAG@_slew1 trig v(@OUTPUT@) val=@FROM1@ @EDGE1@=1 targ v(@OUTPUT@) val=@TO1@ @EDGE1@=1
meas tran @TAG@_delay2 trig v(@INPUT@) val=@IN2@ fall=1 targ v(@OUTPUT@) val=@OUT2@ @EDGE2@=1
meas tran @TAG@_slew2 trig v(@OUTPUT@) val=@FROM2@ @EDGE2@=1 targ v(@OUTPUT@) val=@TO2@ @EDGE2@=1
meas tran @TAG@_start find v(@OUTPUT@) at=@T1@
meas tran @TAG@_middle find v(@OUTPUT@) at=@T3@
meas tran @TAG@_end find v(@OUTPUT@) at=@TEND@
destroy all
