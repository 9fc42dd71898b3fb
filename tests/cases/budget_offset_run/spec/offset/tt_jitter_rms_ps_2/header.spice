* tt jitter_rms_ps=2
.param vdd=0.7
