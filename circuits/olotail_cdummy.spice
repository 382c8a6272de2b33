* olotail dummy input load

.subckt olotail_cdummy in_b vss
* 4 x 4.8 pF = 19.2 pF, the detector as the input sees it (470 pF in series with 20 pF)
XC1 in_b vss cap_cmim w=56.5u l=56.5u
XC2 in_b vss cap_cmim w=56.5u l=56.5u
XC3 in_b vss cap_cmim w=56.5u l=56.5u
XC4 in_b vss cap_cmim w=56.5u l=56.5u
Xw1 in_b vss cparasitic c=30f
.ends olotail_cdummy
