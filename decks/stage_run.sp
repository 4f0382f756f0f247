* @TAG@: every stage input makes a @EDGE@ edge from its operating point
@ALTERS@
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
destroy all
