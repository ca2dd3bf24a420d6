drv_ratio
.end
