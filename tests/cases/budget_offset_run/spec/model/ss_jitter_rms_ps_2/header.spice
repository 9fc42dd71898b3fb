* ss jitter_rms_ps=2
