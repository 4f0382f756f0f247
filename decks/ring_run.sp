* @TAG@: @LABEL@
@ALTERS@
tran @STEP@ @STOP@ 0 @STEP@
* Crossings are measured only when the count shows them all, so that a ring
* that stops leaves them unset without a meas error. The count is a float.
let high = v(s1) gt @HALF@
let last = length(high) - 1
let @TAG@_rises = mean(pos(high[1,last] - high[0,last-1])) * last
echo readback @TAG@_rises $&@TAG@_rises
if @TAG@_rises gt @NEEDED@ - 0.5
@MEASURES@
end
destroy all
