* abba_6pairs.spice
.subckt olotail_dualpre vdd vss in_a in_b
Xin_a0 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_a1 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_a2 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_a3 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_a4 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_a5 da in_a vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b0 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b1 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b2 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b3 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b4 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xin_b5 db in_b vss vss sg13_lv_nmos w=2u l=0.2u
Xvss0 vss vss vss vss sg13_lv_nmos w=2u l=0.2u
Xvss1 vss vss vss vss sg13_lv_nmos w=2u l=0.2u
.ends olotail_dualpre
