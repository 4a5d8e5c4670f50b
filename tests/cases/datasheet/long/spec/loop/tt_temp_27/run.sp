* run at tt, 1.8 V, 27 C
.param cload=2p
