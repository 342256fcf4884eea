* pulda power-down network and level shifters
.subckt power_down vcc vdd_core gnd bias_en start cascode clamp en_lv en_hv en_hv_n start_hv on vcasr vcas vhold

* bias_en level shifter
* Input NMOS are thirteen times the PMOS width, so the shifter flips within a clock cycle at vdd_core 1.08 V.
xmen_inp bias_en_n bias_en vdd_core vdd_core sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u m=1
xmen_inn bias_en_n bias_en gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u m=1
xmen_n1 en_q_n bias_en gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmen_n2 en_q bias_en_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmen_p1 en_q_n en_q vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
xmen_p2 en_q en_q_n vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
* en keepers and power-up preference
* With vdd_core down, neither input NMOS conducts and the PMOS pair alone holds only its high
* side. Weak NMOS keepers make a full latch, and the capacitor settles it in power-down
* (en_q low) as vcc comes up.
xmen_k1 en_q en_q_n gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xmen_k2 en_q_n en_q gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xcen_high en_q_n vcc cap_cmim w=3u l=3u

* en_hv and en_hv_n buffers
xmen_ap en_a en_q vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmen_an en_a en_q gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmen_bp en_hv en_a vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
xmen_bn en_hv en_a gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
xmen_cp en_c en_q_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmen_cn en_c en_q_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmen_dp en_hv_n en_c vcc vcc sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
xmen_dn en_hv_n en_c gnd gnd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1

* start level shifter
xmst_inp start_n start vdd_core vdd_core sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u m=1
xmst_inn start_n start gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u m=1
xmst_n1 st_q_n start gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmst_n2 st_q start_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmst_p1 st_q_n st_q vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
xmst_p2 st_q st_q_n vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
* st keepers and power-up preference
xmst_k1 st_q st_q_n gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xmst_k2 st_q_n st_q gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xcst_high st_q_n vcc cap_cmim w=3u l=3u

* start_hv buffer, with a matching dummy stage on st_q_n
xmst_ap st_a st_q vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmst_an st_a st_q gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmst_bp start_hv st_a vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmst_bn start_hv st_a gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmst_cp st_c st_q_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmst_cn st_c st_q_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* cascode level shifter
xmcs_inp cascode_n cascode vdd_core vdd_core sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u m=1
xmcs_inn cascode_n cascode gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u m=1
xmcs_n1 cs_q_n cascode gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmcs_n2 cs_q cascode_n gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.28p as=3.18p pd=13.52u ps=16.74u m=1
xmcs_p1 cs_q_n cs_q vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
xmcs_p2 cs_q cs_q_n vcc vcc sg13_hv_pmos w=0.9u l=0.4u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u m=1
* cs keepers and power-up preference
xmcs_k1 cs_q cs_q_n gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xmcs_k2 cs_q_n cs_q gnd gnd sg13_hv_nmos w=0.3u l=2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u m=1
xccs_high cs_q_n vcc cap_cmim w=3u l=3u

* cascode_hv and cascode_hv_n buffers
xmcs_ap cs_a cs_q vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmcs_an cs_a cs_q gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmcs_bp cascode_hv cs_a vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmcs_bn cascode_hv cs_a gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmcs_cp cs_c cs_q_n vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmcs_cn cs_c cs_q_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmcs_dp cascode_hv_n cs_c vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmcs_dn cascode_hv_n cs_c gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* en_lv, en_hv on vdd_core for the replica's emitter switch
* Taken from en_a rather than bias_en, so that the replica conducts only while the PTAT
* mirror feeds it. From bias_en it led the mirror by the shifter's delay, and after a short
* power-down it pulled n and vb down while the lowered rail came back, which took the
* helper to 1.45 V. hv devices, as en_a swings to vcc; 4 um charges the switch's gate in
* about 2 ns at 1.08 V.
xmenl_p en_lv en_a vdd_core vdd_core sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmenl_n en_lv en_a gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* on: bias_en and not clamp, driving the four cells' emitter switches (about 1 pF)
xmon_pa on_nor clamp on_mid vdd_core sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmon_pb on_mid bias_en_n vdd_core vdd_core sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmon_na on_nor clamp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmon_nb on_nor bias_en_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmon_bp on_b on_nor vdd_core vdd_core sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u m=1
xmon_bn on_b on_nor gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xmon_cp on on_b vdd_core vdd_core sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.8u ps=54.6u m=1
xmon_cn on on_b gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u m=1

* vcas joins the bias block's vcasr two cycles before the cells turn on, and is held at
* vdd_core otherwise, so the cascode bases are never left floating.
xmcas vcas cascode_hv_n vcasr vcc sg13_hv_pmos w=40u l=0.4u ng=8 ad=7.6p as=9.1p pd=43.8u ps=54.6u m=1
* hold, NMOS alone
* No PMOS here: one with vdd_core on its source would sit in a vcc well, and with vcc
* still down that junction back-powers vcc. About 5 kohm at tt, so the 4 pF rail comes
* down over about 22 ns and the cascode nodes, tied to vhold, follow it without a dip.
xmhold vcas cascode_hv_n vdd_core gnd sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* In power-down vcasr rests on the held vcas, so it starts from 1.2 V and the replica's
* cascode is not left floating. About 150 kohm, so that vcasr's 10 pF drains over a
* microsecond instead of lifting vcas and the cascode nodes as the bias turns off.
xmcasr vcasr en_hv_n vcas gnd sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* vhold divider, 0.52 vcc
* Slightly over half, because the cascode nodes dip under vhold as the bases fall when the
* bias lets go, and Q2 needs the margin more than Q1. Each leg is about 1.5 Mohm, so the
* divider stays under 1.5 uA at ff, 100 C, where rhigh runs 38 % low.
xrhold_top vcc vhold gnd rhigh w=0.5u l=47u b=9
xrhold_bottom vhold gnd gnd rhigh w=0.5u l=51u b=9
* The capacitors divide vcc onto vhold in the same ratio as fast as vcc moves, so the
* cascode nodes follow a supply that comes up before vdd_core, and they take the cascode
* nodes' charge when the cells switch off.
xchold_top vcc vhold cap_cmim w=36u l=36u
xchold vhold gnd cap_cmim w=34.6u l=34.6u

* While enabled, the four cascode-node ties draw up to tens of uA from vhold, which would pull the
* divider down to the cascode level and leave it there at power-down entry. A 20 kohm
* divider holds vhold at 0.52 vcc while enabled. Its top switch takes en_a, which turns it off
* with the bottom one; en_hv_n rises later, and the top half alone lifted vhold by 0.2 V.
xmvh_p vh_top en_a vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
xrvh_top vh_top vhold gnd rppd w=0.5u l=19u b=0
xrvh_bottom vhold vh_bottom gnd rppd w=0.5u l=20.6u b=0
xmvh_n vh_bottom en_hv gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

.ends power_down
