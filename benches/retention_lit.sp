* pwm_pixel retention with residual light of 0.5 pA on every storage node
.include retention.sp
.param light=0.5p
.end
