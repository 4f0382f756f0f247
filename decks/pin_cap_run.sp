* @TAG@: @LABEL@
@ALTERS@
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
destroy all
