* the single segment, read through an include
.include single_segment.sp
.end
