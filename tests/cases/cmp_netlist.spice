* Written by tools/wire_load.py from build/xschem/rx_cmp.spice
.subckt rx_cmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd vss
*.PININFO inp:B inn:B trim0:B trim1:B trim2:B trim3:B trim4:B track:B vcm:B nbias:B out:B vdd:B vss:B
Rbias_p inp vcm r=' 200 * res_scale '
Rbias_n inn vcm r=' 200 * res_scale '
NMlin_p lin_n inp deg_p vss nmos_slvt l=20n nfin=192
NMlin_n lin_p inn deg_n vss nmos_slvt l=20n nfin=192
NMlin_tail_p deg_p nbias lin_src_p vss nmos_lvt l=20n nfin=800
NMlin_tail_n deg_n nbias lin_src_n vss nmos_lvt l=20n nfin=800
Rlin_src_p lin_src_p vss r=' 150 * res_scale '
Rlin_src_n lin_src_n vss r=' 150 * res_scale '
Rdeg deg_p deg_n r=' 700 * res_scale '
Cdeg deg_p deg_n c=' 70f * cap_scale '
Rlin_p vdd lin_p r=' 480 * res_scale '
Rlin_n vdd lin_n r=' 480 * res_scale '
NMtrim_inv0p trim0_b trim0 vdd vdd pmos_lvt l=20n nfin=1
NMtrim_inv0n trim0_b trim0 vss vss nmos_lvt l=20n nfin=1
Rtrim0 vdd trim_x0 r=' 91k * res_scale '
NMtrim_p0 trim_x0 trim0 deg_p vss nmos_slvt l=20n nfin=4
NMtrim_n0 trim_x0 trim0_b deg_n vss nmos_slvt l=20n nfin=4
NMtrim_inv1p trim1_b trim1 vdd vdd pmos_lvt l=20n nfin=1
NMtrim_inv1n trim1_b trim1 vss vss nmos_lvt l=20n nfin=1
Rtrim1 vdd trim_x1 r=' 45.5k * res_scale '
NMtrim_p1 trim_x1 trim1 deg_p vss nmos_slvt l=20n nfin=8
NMtrim_n1 trim_x1 trim1_b deg_n vss nmos_slvt l=20n nfin=8
NMtrim_inv2p trim2_b trim2 vdd vdd pmos_lvt l=20n nfin=2
NMtrim_inv2n trim2_b trim2 vss vss nmos_lvt l=20n nfin=2
Rtrim2 vdd trim_x2 r=' 22.75k * res_scale '
NMtrim_p2 trim_x2 trim2 deg_p vss nmos_slvt l=20n nfin=16
NMtrim_n2 trim_x2 trim2_b deg_n vss nmos_slvt l=20n nfin=16
NMtrim_inv3p trim3_b trim3 vdd vdd pmos_lvt l=20n nfin=4
NMtrim_inv3n trim3_b trim3 vss vss nmos_lvt l=20n nfin=4
Rtrim3 vdd trim_x3 r=' 11.375k * res_scale '
NMtrim_p3 trim_x3 trim3 deg_p vss nmos_slvt l=20n nfin=32
NMtrim_n3 trim_x3 trim3_b deg_n vss nmos_slvt l=20n nfin=32
NMtrim_inv4p trim4_b trim4 vdd vdd pmos_lvt l=20n nfin=8
NMtrim_inv4n trim4_b trim4 vss vss nmos_lvt l=20n nfin=8
Rtrim4 vdd trim_x4 r=' 5.6875k * res_scale '
NMtrim_p4 trim_x4 trim4 deg_p vss nmos_slvt l=20n nfin=64
NMtrim_n4 trim_x4 trim4_b deg_n vss nmos_slvt l=20n nfin=64
NMin_p pre_n lin_p tail1 vss nmos_slvt l=20n nfin=96
NMin_n pre_p lin_n tail1 vss nmos_slvt l=20n nfin=96
NMtail1 tail_src nbias vss vss nmos_lvt l=20n nfin=172
NMsteer_in tail1 track tail_src vss nmos_slvt l=20n nfin=152
NMdump vdd track_b tail_src vss nmos_slvt l=20n nfin=48
NMtrack_bp track_b track vdd vdd pmos_slvt l=20n nfin=6
NMtrack_bn track_b track vss vss nmos_slvt l=20n nfin=6
Rload1_p vdd pre_p r=' 480 * res_scale '
Rload1_n vdd pre_n r=' 480 * res_scale '
NMlatch_p pre_p pre_n latch_tail vss nmos_slvt l=20n nfin=73
NMlatch_n pre_n pre_p latch_tail vss nmos_slvt l=20n nfin=73
NMlatch_tail latch_tail nbias vss vss nmos_lvt l=20n nfin=160
NMhold_up_on pre_n drv_p hold_up vss nmos_slvt l=20n nfin=48
NMhold_up_off vdd drv_n hold_up vss nmos_slvt l=20n nfin=48
NMhold_up_en hold_up late_b hold_src vss nmos_slvt l=20n nfin=48
NMhold_dn_on pre_p drv_n hold_dn vss nmos_slvt l=20n nfin=48
NMhold_dn_off vdd drv_p hold_dn vss nmos_slvt l=20n nfin=48
NMhold_dn_en hold_dn late_d hold_src vss nmos_slvt l=20n nfin=48
NMhold_tail hold_src nbias vss vss nmos_lvt l=20n nfin=176
NMamp_p amp_n pre_p tail2 vss nmos_slvt l=20n nfin=48
NMamp_n amp_p pre_n tail2 vss nmos_slvt l=20n nfin=48
NMtail2 tail2 nbias vss vss nmos_lvt l=20n nfin=96
Rload2_p vdd amp_p r=' 1.3k * res_scale '
Rload2_n vdd amp_n r=' 1.3k * res_scale '
NMdrv_p drv_n amp_p tail3 vss nmos_slvt l=20n nfin=48
NMdrv_n drv_p amp_n tail3 vss nmos_slvt l=20n nfin=48
NMtail3 tail3 nbias vss vss nmos_lvt l=20n nfin=96
Rload3_p vdd drv_p r=' 1.3k * res_scale '
Rload3_n vdd drv_n r=' 1.3k * res_scale '
NMcmos_p conv drv_p tail4 vss nmos_slvt l=20n nfin=16
NMcmos_n mirror drv_n tail4 vss nmos_slvt l=20n nfin=16
Rtail4 tail4 vss r=' 800 * res_scale '
NMmirror_d mirror mirror vdd vdd pmos_slvt l=20n nfin=8
NMmirror_o conv mirror vdd vdd pmos_slvt l=20n nfin=8
NMoutp out conv vdd vdd pmos_slvt l=20n nfin=6
NMoutn out conv vss vss nmos_slvt l=20n nfin=6
NMstatep state conv vdd vdd pmos_slvt l=20n nfin=2
NMstaten state conv vss vss nmos_slvt l=20n nfin=2
NMstate_bp state_b state vdd vdd pmos_slvt l=20n nfin=4
NMstate_bn state_b state vss vss nmos_slvt l=20n nfin=4
NMdelay_p delay_pu state vdd vdd pmos_slvt l=20n nfin=1
NMdelay_ep slow track_b delay_pu vdd pmos_slvt l=20n nfin=1
NMdelay_en slow track delay_pd vss nmos_slvt l=20n nfin=1
NMdelay_n delay_pd state vss vss nmos_slvt l=20n nfin=1
Cdelay slow vss c=' 2f * cap_scale '
NMforce_n slow track_b state_b vss nmos_slvt l=20n nfin=4
NMforce_p slow track state_b vdd pmos_slvt l=20n nfin=4
NMlate_p late slow vdd vdd pmos_slvt l=20n nfin=2
NMlate_n late slow vss vss nmos_slvt l=20n nfin=2
NMlate_bp late_b late vdd vdd pmos_slvt l=20n nfin=8
NMlate_bn late_b late vss vss nmos_slvt l=20n nfin=8
NMlate_dp late_d late_b vdd vdd pmos_slvt l=20n nfin=8
NMlate_dn late_d late_b vss vss nmos_slvt l=20n nfin=8
Cwire0 lin_n vss {0.15f*wire_scale}
Cwire1 deg_p vss {0.15f*wire_scale}
Cwire2 lin_p vss {0.15f*wire_scale}
Cwire3 deg_n vss {0.15f*wire_scale}
Cwire4 lin_src_p vss {0.15f*wire_scale}
Cwire5 lin_src_n vss {0.15f*wire_scale}
Cwire6 trim0_b vss {0.15f*wire_scale}
Cwire7 trim_x0 vss {0.15f*wire_scale}
Cwire8 trim1_b vss {0.15f*wire_scale}
Cwire9 trim_x1 vss {0.15f*wire_scale}
Cwire10 trim2_b vss {0.15f*wire_scale}
Cwire11 trim_x2 vss {0.15f*wire_scale}
Cwire12 trim3_b vss {0.15f*wire_scale}
Cwire13 trim_x3 vss {0.15f*wire_scale}
Cwire14 trim4_b vss {0.15f*wire_scale}
Cwire15 trim_x4 vss {0.15f*wire_scale}
Cwire16 pre_n vss {0.15f*wire_scale}
Cwire17 tail1 vss {0.15f*wire_scale}
Cwire18 pre_p vss {0.15f*wire_scale}
Cwire19 tail_src vss {0.15f*wire_scale}
Cwire20 track_b vss {0.15f*wire_scale}
Cwire21 latch_tail vss {0.15f*wire_scale}
Cwire22 drv_p vss {0.15f*wire_scale}
Cwire23 hold_up vss {0.15f*wire_scale}
Cwire24 drv_n vss {0.15f*wire_scale}
Cwire25 late_b vss {0.15f*wire_scale}
Cwire26 hold_src vss {0.15f*wire_scale}
Cwire27 hold_dn vss {0.15f*wire_scale}
Cwire28 late_d vss {0.15f*wire_scale}
Cwire29 amp_n vss {0.15f*wire_scale}
Cwire30 tail2 vss {0.15f*wire_scale}
Cwire31 amp_p vss {0.15f*wire_scale}
Cwire32 tail3 vss {0.15f*wire_scale}
Cwire33 conv vss {0.15f*wire_scale}
Cwire34 tail4 vss {0.15f*wire_scale}
Cwire35 mirror vss {0.15f*wire_scale}
Cwire36 state vss {0.15f*wire_scale}
Cwire37 state_b vss {0.15f*wire_scale}
Cwire38 delay_pu vss {0.15f*wire_scale}
Cwire39 slow vss {0.15f*wire_scale}
Cwire40 delay_pd vss {0.15f*wire_scale}
Cwire41 late vss {0.15f*wire_scale}
.ends
