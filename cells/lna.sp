*----------------------------------------------------------------------------
* lna.sp  the drawn core with its off-core coils
*----------------------------------------------------------------------------
.include board.sp
.include lna_core.sp
