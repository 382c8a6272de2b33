* olotail bias start-up

* ramp both supplies from 0 to vdd in 1 us
* case a is enabled at 2 us, case b has en tied high during the ramp
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddb vddb 0 pwl(0 0 1u {vdd})
Vens ens 0 pwl(0 0 2u 0 2.001u {vdd})
Rena ens ena 1k
Renb vddb enb 1k

Xa vdda 0 ena rdya pa sa da la ca ta ha olotail_bias
Xb vddb 0 enb rdyb pb sb db lb cb tb hb olotail_bias

* consumer masters, ib_pre through a sense source
Vsa pa pam 0
Vsb pb pbm 0
XMpa pam pam 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsa sa sa 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMda da da 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMla la la 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMca ca ca 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMta ta ta 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMha ha ha 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMpb pbm pbm 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsb sb sb 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMdb db db 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMlb lb lb 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMcb cb cb 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMtb tb tb 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMhb hb hb 0 0 sg13_lv_nmos w=4u l=2u ng=2

* gate loads of the consumers' copies and the bias lines
XCpa pam 0 cparasitic c=0.5p
XCsa sa 0 cparasitic c=0.5p
XCda da 0 cparasitic c=0.5p
XCla la 0 cparasitic c=0.5p
XCca ca 0 cparasitic c=0.5p
XCta ta 0 cparasitic c=0.5p
XCha ha 0 cparasitic c=0.5p
XCpb pbm 0 cparasitic c=0.5p
XCsb sb 0 cparasitic c=0.5p
XCdb db 0 cparasitic c=0.5p
XClb lb 0 cparasitic c=0.5p
XCcb cb 0 cparasitic c=0.5p
XCtb tb 0 cparasitic c=0.5p
XChb hb 0 cparasitic c=0.5p
XCra rdya 0 cparasitic c=20f
XCrb rdyb 0 cparasitic c=20f

* gear integration, trapezoidal rings by about 1% on the bias currents
.option method=gear

.control
set num_threads=1
echo "startup: supply ramp, then en at 2 us"
tran 1n 3u 0 2n

let ia=i(vsa)*1e6
let ib=i(vsb)*1e6
meas tran vfin find v(vddb) at=2.99u
meas tran ia_fin find ia at=2.99u
meas tran ib_fin find ib at=2.99u
meas tran idd_a find i(vdda) at=2.99u
meas tran idd_off find i(vdda) at=1.95u
let half=0.5*vfin
let ninety=0.9*vfin
meas tran t_en when v(ena)=half rise=1
meas tran t_ramp when v(vddb)=ninety rise=1
meas tran t_rdy when v(rdya)=half rise=1

* measure settling against the value at the end of the run
let ea=abs(ia/ia_fin-1)
let eb=abs(ib/ib_fin-1)
meas tran ta when ea=0.01 cross=last
meas tran tb when eb=0.01 cross=last
let settle_en_us=(ta-t_en)*1e6
let settle_ramp_us=(tb-t_ramp)*1e6
let settle_us=settle_en_us
if settle_ramp_us > settle_en_us
  let settle_us=settle_ramp_us
end
if ia_fin < 1
  let settle_us=99
end
if ib_fin < 1
  let settle_us=99
end
let ib_ua=ia_fin
let rdy_us=(t_rdy-t_en)*1e6
let idd_ua=-idd_a*1e6
let idd_off_ua=-idd_off*1e6
print settle_us ib_ua settle_en_us settle_ramp_us rdy_us idd_ua idd_off_ua
.endc
.end
