* @TAG@: @LABEL@
* The rawfile keeps every accepted time point in double precision from
* @FROM@ s on, so that crossings can be taken outside ngspice.
set filetype=binary
tran @STEP@ @STOP@ @FROM@ @STEP@
let @TAG@_points = length(time)
echo readback @TAG@_points $&@TAG@_points
write @RAWFILE@ v(s1)
destroy all
