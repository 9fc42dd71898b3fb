Comparator input noise, latch and pushes held open
.include build/corners/tt.spice
.include build/netlist/rx_bias.spice
.include build/netlist/rx_cmp.spice
.options rshunt=1e9
* KLU gives wrong noise figures here, so this deck uses the sparse solver
.options sparse

* Supplies
Vcmp vdd_cmp 0 {vdd}
Vbias vdd_bias 0 {vdd}

Xbias vcm nbias vdd_bias 0 rx_bias

* Receive coil, induced voltage as the input
Rcoil_p inp coil_p1 {5.42*res_scale}
Lcoil_p coil_p1 emf_p 0.32n
Vemf emf_p emf_n dc 0 ac 1
Lcoil_n emf_n coil_n1 0.32n
Rcoil_n coil_n1 inn {5.42*res_scale}
Csub_p inp 0 {18.4f*cap_scale}
Csub_n inn 0 {18.4f*cap_scale}
Csub_mp emf_p 0 {18.4f*cap_scale}
Csub_mn emf_n 0 {18.4f*cap_scale}
Cwinding inp inn {0.93f*cap_scale}

* Trim code 16, window open
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Vtrack track_src 0 {vdd}
Rtrack track_src track {100*res_scale}

Xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd_cmp 0 rx_cmp
Croute out 0 {2f*cap_scale}

.control
* Output noise of the first stage over the band, over its gain at 100 MHz
ac lin 1 100meg 100meg
let gain_first = mag(v(xcmp.pre_p) - v(xcmp.pre_n))
set gain = "$&gain_first"
echo "noise_gain = $gain"
noise v(xcmp.pre_p, xcmp.pre_n) Vemf dec 20 1meg 100g
setplot noise2
let sigma_mv = 1e3*onoise_total/$gain
echo "noise_sigma_mv = $&sigma_mv"
quit
.endc
.end
