* ---------------------------------------------------------------------------
* parents.sp  parent netlists of stage 1, which only connect leaves
* ---------------------------------------------------------------------------
.include mdac.sp
.include subadc.sp
.include stage1_core.sp
.include stage1_ctrl_cosim.sp
.include stage1.sp
