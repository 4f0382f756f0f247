* Model library with four sections for the include tests
.lib tt
.include "tt_params.sp"
.lib "models.lib" shared
.endl tt

.lib ss
.include "ss_params.sp"
.lib "models.lib" shared
.endl ss

.lib ff
.include "missing_params.sp"
.endl ff

.lib shared
.inc "shared_params.sp"
.endl shared
