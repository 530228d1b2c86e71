* sensing element
.subckt element vdd vss vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 amp pg

* Nets that the benches name, which the layout must label:
*   lift  gates of M1 and M2, top of R0
*   sa    top of R1, amplifier input
*   s1    source of M1, bottom of R1
*   sb    source of M2, amplifier input
*   na    diode side of the amplifier load
*   tail  amplifier tail
*   nb    bias diode
*   su    gate of the start-up pull-down

* Each group of parallel units is one instance with its units' widths, fingers, junction
* areas and perimeters summed, so its mismatch scales with the whole group's area. Units
* that are compared with each other stay separate. The middle nodes of a group's series
* pairs are one net, so that the drawn fingers merge in LVS as they do here.
* Unit finger: as = ad = 0.34u x W, ps = pd = 2 W + 0.68u.
* Each resistor piece is drawn 1u wide and a whole number of 4.55u units long, and l is
* that drawn body. Every piece carries its own pair of heads (70 ohm). Pieces hold at
* most 27 units (123u), so each resistor folds into a block of near-equal bars.

* sensing pair, W/L = 320 at I1 = 0.5 uA keeps both in weak inversion
* The drains return to vss_sense, so VSD stays above 6 kT/q at the fast corner and 125 C.
XM1 vss_sense lift s1 s1 sg13_lv_pmos w=320u l=1u ng=32 as=57.8p ad=57.8p ps=351.6u pd=351.6u
XM2 vss_sense lift sb sb sg13_lv_pmos w=320u l=1u ng=32 as=57.8p ad=57.8p ps=351.6u pd=351.6u

* R1, 112 units in 5 pieces (23 23 22 22 22), sets I1 = dVGS/R1 = 0.5 uA
XR1a sa r1a vss rppd w=1u l=104.65u b=0
XR1b r1a r1b vss rppd w=1u l=104.65u b=0
XR1c r1b r1c vss rppd w=1u l=100.1u b=0
XR1d r1c r1d vss rppd w=1u l=100.1u b=0
XR1e r1d s1 vss rppd w=1u l=100.1u b=0

* lift resistor R0, 116 units in 5 pieces (24 23 23 23 23), raises both amplifier inputs by about 0.15 V
XR0a lift r0a vss rppd w=1u l=109.2u b=0
XR0b r0a r0b vss rppd w=1u l=104.65u b=0
XR0c r0b r0c vss rppd w=1u l=104.65u b=0
XR0d r0c r0d vss rppd w=1u l=104.65u b=0
XR0e r0d vss_sense vss rppd w=1u l=104.65u b=0

* lift source, 2 output units (4 fingers of the 2u/8u unit, series pair)
XMlfa midlf pg vdd vdd sg13_lv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMlfb lift pg midlf vdd sg13_lv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* core mirror 2:16, unit 2u/8u carries I1/2 and is a series pair, 16u long for low 1/f noise
* M3, 2 units
XM3a mid3 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XM3b sa pg mid3 vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* M4, 16 units
XM4a mid4 pg vdd vdd sg13_lv_pmos w=32u l=8u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XM4b sb pg mid4 vdd sg13_lv_pmos w=32u l=8u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u

* error amplifier input pair, three in series (30u long) so the drain voltages barely move its offset
XMaa a_1 sa tail vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMab a_2 sa a_1 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMac na sa a_2 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMba b_1 sb tail vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMbb b_2 sb b_1 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMbc amp sb b_2 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* amplifier load, 1.5 times the core density so it can always lift the output
XMc na na vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMd amp na vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* amplifier tail, 2 units (1u/4u) of the bias diode
XMt tail nb vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* amplifier bias, one core unit into an nMOS diode
XMbpa midbp pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbpb nb pg midbp vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dominant pole on the mirror gates, 2.4 pF
* Four 20u x 20u plates, because Magic's generator stops at 30u a side.
XCca vdd pg cap_cmim w=20u l=20u
XCcb vdd pg cap_cmim w=20u l=20u
XCcc vdd pg cap_cmim w=20u l=20u
XCcd vdd pg cap_cmim w=20u l=20u

* start-up: always-on pull-up of about 0.1 uA against a detector of four bias units
* The pull-down returns to the lift node, so it is reverse biased once the core runs.
XMpu_0 su_1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_1 su_2 vss su_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_2 su_3 vss su_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_3 su_4 vss su_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_4 su_5 vss su_4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_5 su vss su_5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdet su nb vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMst pg su lift vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Vptat source M5, 6 output units of I1 (12 fingers of the 2u/8u unit, series pair)
XM5a mid5 pg vdd vdd sg13_lv_pmos w=24u l=8u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XM5b ladder pg mid5 vdd sg13_lv_pmos w=24u l=8u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u

* Vref source M7, 6 output units of I1
XM7a mid7 pg vdd vdd sg13_lv_pmos w=24u l=8u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
XM7b vref pg mid7 vdd sg13_lv_pmos w=24u l=8u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u

* bias outputs, one output unit of I1 each (2 fingers of the 2u/8u unit)
XMib1a midib1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib1b ib1 pg midib1 vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib2a midib2 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib2b ib2 pg midib2 vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib3a midib3 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib3b ib3 pg midib3 vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib4a midib4 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMib4b ib4 pg midib4 vdd sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* Vref: R2, 83 units in 4 pieces (21 21 21 20), over diode M6
* R2 centres mu at the middle code between the slow and fast corners.
XR2a vref r2a vss rppd w=1u l=95.55u b=0
XR2b r2a r2b vss rppd w=1u l=95.55u b=0
XR2c r2b r2c vss rppd w=1u l=95.55u b=0
XR2d r2c s6 vss rppd w=1u l=91u b=0
* M6 at W/L = 640 runs in weak inversion, whose bow offsets that of Vptat
XM6 vss_sense vss_sense s6 s6 sg13_lv_pmos w=640u l=1u ng=64 as=112.2p ad=112.2p ps=682.4u pd=682.4u

* R3 ladder: 61 fixed units in 3 pieces (21 20 20) below tap 0, mu = 0.45 at code 8 at tt
XR3a tap0 r3a vss rppd w=1u l=95.55u b=0
XR3b r3a r3b vss rppd w=1u l=91u b=0
XR3c r3b vss_sense vss rppd w=1u l=91u b=0
* 15 tap steps of one unit and one unit above tap 15
XR3_0 tap1 tap0 vss rppd w=1u l=4.55u b=0
XR3_1 tap2 tap1 vss rppd w=1u l=4.55u b=0
XR3_2 tap3 tap2 vss rppd w=1u l=4.55u b=0
XR3_3 tap4 tap3 vss rppd w=1u l=4.55u b=0
XR3_4 tap5 tap4 vss rppd w=1u l=4.55u b=0
XR3_5 tap6 tap5 vss rppd w=1u l=4.55u b=0
XR3_6 tap7 tap6 vss rppd w=1u l=4.55u b=0
XR3_7 tap8 tap7 vss rppd w=1u l=4.55u b=0
XR3_8 tap9 tap8 vss rppd w=1u l=4.55u b=0
XR3_9 tap10 tap9 vss rppd w=1u l=4.55u b=0
XR3_10 tap11 tap10 vss rppd w=1u l=4.55u b=0
XR3_11 tap12 tap11 vss rppd w=1u l=4.55u b=0
XR3_12 tap13 tap12 vss rppd w=1u l=4.55u b=0
XR3_13 tap14 tap13 vss rppd w=1u l=4.55u b=0
XR3_14 tap15 tap14 vss rppd w=1u l=4.55u b=0
XR3_15 ladder tap15 vss rppd w=1u l=4.55u b=0

* trim bit inverters
XMip0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin0 trim0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin1 trim1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin2 trim2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMip3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin3 trim3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* tap tree, nMOS only
* The taps sit at 0.15 to 0.4 V, where an nMOS with its gate at the supply conducts at
* every corner, so the tree needs no pMOS. Its four switches add 16 kohm at most (ss,
* 1.08 V, 125 C) to the ladder's 100 kohm.
XMs0_0l tap0 trim0b m0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_0h tap1 trim0 m0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1l tap2 trim0b m0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1h tap3 trim0 m0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2l tap4 trim0b m0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2h tap5 trim0 m0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3l tap6 trim0b m0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3h tap7 trim0 m0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4l tap8 trim0b m0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4h tap9 trim0 m0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5l tap10 trim0b m0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5h tap11 trim0 m0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6l tap12 trim0b m0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6h tap13 trim0 m0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7l tap14 trim0b m0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7h tap15 trim0 m0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0l m0_0 trim1b m1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0h m0_1 trim1 m1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1l m0_2 trim1b m1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1h m0_3 trim1 m1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2l m0_4 trim1b m1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2h m0_5 trim1 m1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3l m0_6 trim1b m1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3h m0_7 trim1 m1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0l m1_0 trim2b m2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0h m1_1 trim2 m2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1l m1_2 trim2b m2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1h m1_3 trim2 m2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0l m2_0 trim3b vptat vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0h m2_1 trim3 vptat vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends element
