* ---------------------------------------------------------------------------
* leaves.sp  leaf blocks of stage 1
* ---------------------------------------------------------------------------
.include ota.sp
.include cmfb.sp
.include bias.sp
.include caparray.sp
.include bootstrap.sp
.include comparator.sp
.include ladder.sp
.include drivers.sp
