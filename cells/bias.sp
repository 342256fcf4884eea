* pulda bias
.subckt bias vcc gnd en_lv en_hv en_hv_n start_hv vb vcasr vcas vterm

* PTAT core, 80 uA a branch, 1:16
* The kit draws each HBT's area mismatch (10 %) once an instance, whatever its Nx, so the
* pair is two unit devices against four of Nx = 8, and the ratio of 16 gives the
* difference a larger share of VT. That took the cell current's spread from 8.5 to about
* 5 % (20 mismatch samples at tt).
xqa1 b b gnd gnd npn13G2 Nx=1
xqa2 b b gnd gnd npn13G2 Nx=1
xqb1 c8 b e8 gnd npn13G2 Nx=8
xqb2 c8 b e8 gnd npn13G2 Nx=8
xqb3 c8 b e8 gnd npn13G2 Nx=8
xqb4 c8 b e8 gnd npn13G2 Nx=8
xrptat e8 gnd gnd rppd w=4u l=12.6u b=0                              ; VT ln(16) / 80 uA with the npn emitter resistance
xmp1 g g vcc vcc sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.4p as=5.4p pd=32.7u ps=32.7u m=1
xmpa b g vcc vcc sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.4p as=5.4p pd=32.7u ps=32.7u m=1
* The 5 kohm drop keeps the 8x npn under 1.45 V VCE at ff. rhigh makes the drop nearly flat over temperature.
xrdrop g d8 gnd rhigh w=2u l=7u b=0
xmser d8 en_hv c8 gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* start-up leg
xrstart en_hv s gnd rhigh w=0.5u l=66u b=0                             ; 200 kohm, only drawn while enabled
xmstart g s b gnd sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmkill s b gnd gnd sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u m=1
* The 5 kohm limits the pulse to about one branch current, so it brings the mirror to its
* working level instead of overdriving it; overdriven, the sinks pulled vcasr down and the
* replica's cascode saw 1.6 V.
xmpulse g start_hv sp gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xrpulse sp b gnd rppd w=0.5u l=9.5u b=0

* core power-down
xmgoff g en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmc8off c8 en_hv_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* NMOS sink mirror, 160 uA reference
xmpn ng g vcc vcc sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.4p as=5.4p pd=32.7u ps=32.7u m=2
xmn0 ng ng gnd gnd sg13_hv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u m=1
xmngoff ng en_hv_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* vcas leg
* vcasr sits a PTAT drop below vcc, just under the cells' collector level, so Q2 carries
* about one VBE plus 0.1 V. The cells' vcas rail joins it through a switch in the
* power-down block. The header lets go of vcasr in power-down.
xmvhead hv en_hv_n vcc vcc sg13_hv_pmos w=600u l=0.5u ng=30 ad=102p as=102p pd=620u ps=620u m=1
xrvcas hv vcasr gnd rppd w=4u l=3.2u b=0
xmnv vcasr ng gnd gnd sg13_hv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u m=10
xcvcas vcasr gnd cap_cmim w=58u l=58u m=2                             ; 10 pF, so joining the cells' 4 pF rail drops it little; two, as the kit allows 5625 um2 a MIM

* cascoded replica of the gain cell at a quarter scale, 1.1 mA
* Re, Rs and the emitter switch at a quarter of the cell's width and Rb as four of the cell's
* in series, so each is four times the cell's with its contacts. The switch's gate sits
* at the cells' own on level, vdd_core. Rs returns to vterm as in the cells, so the loop
* also holds vterm down at low frequency.
xmpr n g vcc vcc sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.4p as=5.4p pd=32.7u ps=32.7u m=13
* The replica's cascode base is the cells' own vcas, so it follows the cells through the
* sequencer's steps. On vcasr, which rises at enable before the replica draws its current,
* the replica's Q1 saw 1.52 V at wake-up (extraction).
xq2r n vcas xr gnd npn13G2 Nx=1
* The clamp carries the mirror's current past the cascode while vcas is still held low
* at wake-up, so xq2r stays under one VBE; in use it is off, and the current reaches xq1r
* either way.
xqrc n n xr gnd npn13G2 Nx=1
xq1r1 xr br er gnd npn13G2 Nx=1                                      ; two instances, for matching
xq1r2 xr br er gnd npn13G2 Nx=1
xrer er ers gnd rppd w=15u l=0.5u b=0
xmonr ers en_lv gnd gnd sg13_lv_nmos w=50u l=0.13u ng=5 ad=5p as=6p pd=55u ps=62u m=1
xrbr1 vb br1 gnd rppd w=1u l=5.58u b=0
xrbr2 br1 br2 gnd rppd w=1u l=5.58u b=0
xrbr3 br2 br3 gnd rppd w=1u l=5.58u b=0
xrbr4 br3 br gnd rppd w=1u l=5.58u b=0
xrsr vterm br gnd rppd w=0.75u l=2.48u b=0
xccomp n br cap_cmim w=32u l=32u                                       ; 1.5 pF Miller compensation

* beta helper onto vb
* 3 mA. The vterm buffer's follower runs at this density, so that vterm and vb sit at one
* level. vb returns the cells' signal current, and its 9 ohm sets how flat the gain stays
* below 1 GHz.
xqh vlow n vb gnd npn13G2 Nx=5
xrvb vb gnd gnd rppd w=8u l=9.1u b=0                                 ; 300 ohm
xcvb vb gnd cap_cmim w=58u l=58u                                     ; 5 pF, the cells' base return

* vterm buffer
* A plain follower leaves about 15 ohm in series with the input termination, enough to
* lift the gain by 1.6 dB between 50 MHz and 2 GHz. Here xqt runs at a fixed current and
* the shunt xqts takes up whatever the line pushes into vterm, which keeps vterm near
* 1 ohm up to 1 GHz. Above that it turns inductive, 1 to 4 ohm at 5 GHz over the corners.

* follower current, a scaled copy of the helper's vb / 300 ohm
xqtr trefc n trefe gnd npn13G2 Nx=1
xrtr trefe gnd gnd rppd w=1u l=19.5u b=0                              ; 5.1 kohm, 0.18 mA
* The switch opens in power-down. The diode holds the collector within one VBE of the
* emitter, in power-down and while n is still low at wake-up, when the switch would
* otherwise pass about 1.7 V.
xmtrsw tgate en_hv trefc gnd sg13_hv_nmos w=60u l=0.5u ng=4 ad=11p as=14p pd=68u ps=82u m=1
xqtrd trefc trefc trefe gnd npn13G2 Nx=1
xmtref tgate tgate vcc vcc sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.4p as=5.4p pd=32.7u ps=32.7u m=2
xctgate tgate vcc cap_cmim w=18u l=18u                                ; 0.5 pF
xmtsrc tcol tgate vcc vcc sg13_hv_pmos w=576u l=0.5u ng=36 ad=98p as=98p pd=612u ps=612u m=1   ; 3.3 mA

* follower and shunt loop
xqt tcol n vterm gnd npn13G2 Nx=5                                     ; 3 mA, at the helper's density
* The divider puts the collector 1.7 VBE up, about 0.5 V over vterm. The capacitor
* bypasses it above a few hundred MHz.
xrtls tcol tbase gnd rppd w=1u l=8u b=0
xctls tcol tbase cap_cmim w=18u l=18u                                 ; 0.5 pF
xrtbot tbase gnd gnd rppd w=1u l=11u b=0
xqts vterm tbase gnd gnd npn13G2 Nx=8
* The clamp keeps xqt under one VBE while vterm is still low at wake-up, and lets the
* mirror charge vterm.
xqtd tcol tcol vterm gnd npn13G2 Nx=1
* The small follower from vlow helps charge vterm and the driver's DC block at wake-up,
* while the mirror is still short of current. Without it br lags, and the replica's xq1r
* reaches 1.45 V at ff_cold. In use the shunt takes up its 0.6 mA.
xqta vlow n vterm gnd npn13G2 Nx=1
* No bare capacitor on vterm: against the loop's inductive output it would resonate near
* 5 GHz. The input termination decouples vterm through 8 ohm instead.

* buffer power-down
* The mirror is shut from en_hv, which falls well before en_hv_n has risen. A mirror still
* running at that point drives the shunt, which pulls vterm, and through the replica's
* Miller capacitor n and vb, down while vlow is still up.
xmtgoff tgate en_hv vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xmtcoff tcol en_hv_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmtoff vterm en_hv_n gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* lowered collector rail for the helper and the wake-up follower
xmlhead hl en_hv_n vcc vcc sg13_hv_pmos w=200u l=0.5u ng=10 ad=34p as=34p pd=208u ps=208u m=1
xrlow hl vlow gnd rppd w=8u l=8.8u b=0                                 ; 320 ohm
xmlowoff vlow en_hv_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xcvlow vlow gnd cap_cmim w=45u l=45u                                   ; 3 pF, small so the rail comes up fast at wake-up
* The clamp holds xqh near one VBE whenever it stops drawing with the header still on,
* as at power-down entry, when vlow would rise towards vcc and vb falls. It returns to
* vterm rather than vb: its leakage at 100 C (about 0.1 mA) would otherwise take over
* part of the helper's current and move vb off vterm.
xqlc vlow vlow vterm gnd npn13G2 Nx=1

.ends bias
