* whole front end, every level
.include circuits/front_end.spice
.include circuits/lna_core.spice
.include circuits/ztc_bias.spice
.include circuits/tone_injector.spice
.include circuits/rf_pair.spice
.include circuits/coil.spice
.include circuits/bias_ota.spice
.include circuits/replica_mirror.spice
.include circuits/injector_caps.spice
.include circuits/envelope_detector.spice
.include circuits/test_control.spice
