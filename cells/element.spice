* sensing element
* Written by tools/gen_element.py; change the sizes there.
.subckt element vdd vss vss_sense trim0 trim1 trim2 trim3 vptat vref ib1 ib2 ib3 ib4 amp pg

* sensing pair, W/L = 320 at I1 = 0.5 uA keeps both in weak inversion
* The drains return to vss_sense, so VSD stays above 6 kT/q at the fast corner and 125 C.
XM1 vss_sense lift s1 s1 sg13_lv_pmos w=320u l=1u ng=32 as=57.8p ad=57.8p ps=351.6u pd=351.6u
XM2 vss_sense lift sb sb sg13_lv_pmos w=320u l=1u ng=32 as=57.8p ad=57.8p ps=351.6u pd=351.6u

* R1, 106 units in pieces, sets I1 = dVGS/R1
XRr1_0 sa r1_1 vss rppd w=1u l=129.9u b=0
XRr1_1 r1_1 r1_2 vss rppd w=1u l=129.9u b=0
XRr1_2 r1_2 r1_3 vss rppd w=1u l=125.1u b=0
XRr1_3 r1_3 s1 vss rppd w=1u l=125.1u b=0

* lift resistor, 110 units on 2 output units, raises both amplifier inputs by about 0.15 V
XRr0_0 lift r0_1 vss rppd w=1u l=105.8u b=0
XRr0_1 r0_1 r0_2 vss rppd w=1u l=105.8u b=0
XRr0_2 r0_2 r0_3 vss rppd w=1u l=105.8u b=0
XRr0_3 r0_3 r0_4 vss rppd w=1u l=105.8u b=0
XRr0_4 r0_4 vss_sense vss rppd w=1u l=105.8u b=0
XMlf_0a lf_0_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlf_0b lift pg lf_0_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlf_1a lf_1_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlf_1b lift pg lf_1_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* core mirror 2:16, unit carries I1/2, 16 um long so its 1/f noise stays small
XM3_0a 3_0_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_0b sa pg 3_0_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1a 3_1_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3_1b sa pg 3_1_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0a 4_0_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_0b sb pg 4_0_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1a 4_1_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_1b sb pg 4_1_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_2a 4_2_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_2b sb pg 4_2_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_3a 4_3_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_3b sb pg 4_3_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_4a 4_4_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_4b sb pg 4_4_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_5a 4_5_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_5b sb pg 4_5_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_6a 4_6_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_6b sb pg 4_6_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_7a 4_7_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_7b sb pg 4_7_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_8a 4_8_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_8b sb pg 4_8_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_9a 4_9_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_9b sb pg 4_9_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_10a 4_10_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_10b sb pg 4_10_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_11a 4_11_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_11b sb pg 4_11_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_12a 4_12_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_12b sb pg 4_12_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_13a 4_13_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_13b sb pg 4_13_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_14a 4_14_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_14b sb pg 4_14_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_15a 4_15_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4_15b sb pg 4_15_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* error amplifier input pair, 30 um long so the drain voltages barely move its offset
XMaa a_1 sa tail vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMab a_2 sa a_1 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMac na sa a_2 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMba b_1 sb tail vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMbb b_2 sb b_1 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMbc amp sb b_2 vss sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* amplifier load, 1.5 times the core density so it can always lift the output
XMc na na vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMd amp na vdd vdd sg13_lv_pmos w=1.5u l=8u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* tail, 2 units of the bias diode
XMt_0 tail nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt_1 tail nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* amplifier bias, one core unit into an nMOS diode
XMbpa bp_1 pg vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbpb nb pg bp_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dominant pole on the mirror gates, 2.4 pF
XCc vdd pg cap_cmim w=40u l=40u

* start-up: always-on pull-up of about 0.1 uA against a detector of four bias units
* The pull-down returns to the lift node, so it is reverse biased once the core runs.
XMpu_0 su_1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_1 su_2 vss su_1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_2 su_3 vss su_2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_3 su_4 vss su_3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_4 su_5 vss su_4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu_5 su vss su_5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdet_0 su nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdet_1 su nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdet_2 su nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdet_3 su nb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMst pg su lift vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Vptat source, 6 units of I1
XM5_0a 5_0_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_0b ladder pg 5_0_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_1a 5_1_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_1b ladder pg 5_1_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_2a 5_2_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_2b ladder pg 5_2_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_3a 5_3_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_3b ladder pg 5_3_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_4a 5_4_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_4b ladder pg 5_4_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_5a 5_5_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5_5b ladder pg 5_5_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Vref source, 6 units of I1
XM7_0a 7_0_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_0b vref pg 7_0_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_1a 7_1_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_1b vref pg 7_1_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_2a 7_2_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_2b vref pg 7_2_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_3a 7_3_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_3b vref pg 7_3_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_4a 7_4_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_4b vref pg 7_4_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_5a 7_5_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7_5b vref pg 7_5_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias output ib1, one unit of I1
XMib1a ib1_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMib1b ib1 pg ib1_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias output ib2, one unit of I1
XMib2a ib2_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMib2b ib2 pg ib2_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias output ib3, one unit of I1
XMib3a ib3_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMib3b ib3 pg ib3_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias output ib4, one unit of I1
XMib4a ib4_1 pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMib4b ib4 pg ib4_1 vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Vref: R2, 79 units, over diode M6
* M6 at W/L = 640 runs in weak inversion, whose bow offsets that of Vptat
XRr2_0 vref r2_1 vss rppd w=1u l=129.9u b=0
XRr2_1 r2_1 r2_2 vss rppd w=1u l=125.1u b=0
XRr2_2 r2_2 s6 vss rppd w=1u l=125.1u b=0
XM6 vss_sense vss_sense s6 s6 sg13_lv_pmos w=640u l=1u ng=64 as=112.2p ad=112.2p ps=682.4u pd=682.4u

* R3 ladder: 59 fixed units, 15 tap steps of one unit, 1 above
XRr3f_0 tap0 r3f_1 vss rppd w=1u l=96.18u b=0
XRr3f_1 r3f_1 r3f_2 vss rppd w=1u l=96.18u b=0
XRr3f_2 r3f_2 vss_sense vss rppd w=1u l=91.36u b=0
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
* tap tree, nMOS carries the 0.2 to 0.5 V levels, W for a few kohm per level
XMs0_0l tap0 trim0b m0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_0lp tap0 trim0 m0_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_0h tap1 trim0 m0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_0hp tap1 trim0b m0_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1l tap2 trim0b m0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1lp tap2 trim0 m0_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1h tap3 trim0 m0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_1hp tap3 trim0b m0_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2l tap4 trim0b m0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2lp tap4 trim0 m0_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2h tap5 trim0 m0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_2hp tap5 trim0b m0_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3l tap6 trim0b m0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3lp tap6 trim0 m0_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3h tap7 trim0 m0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_3hp tap7 trim0b m0_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4l tap8 trim0b m0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4lp tap8 trim0 m0_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4h tap9 trim0 m0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_4hp tap9 trim0b m0_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5l tap10 trim0b m0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5lp tap10 trim0 m0_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5h tap11 trim0 m0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_5hp tap11 trim0b m0_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6l tap12 trim0b m0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6lp tap12 trim0 m0_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6h tap13 trim0 m0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_6hp tap13 trim0b m0_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7l tap14 trim0b m0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7lp tap14 trim0 m0_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7h tap15 trim0 m0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs0_7hp tap15 trim0b m0_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0l m0_0 trim1b m1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0lp m0_0 trim1 m1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0h m0_1 trim1 m1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_0hp m0_1 trim1b m1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1l m0_2 trim1b m1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1lp m0_2 trim1 m1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1h m0_3 trim1 m1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_1hp m0_3 trim1b m1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2l m0_4 trim1b m1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2lp m0_4 trim1 m1_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2h m0_5 trim1 m1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_2hp m0_5 trim1b m1_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3l m0_6 trim1b m1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3lp m0_6 trim1 m1_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3h m0_7 trim1 m1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1_3hp m0_7 trim1b m1_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0l m1_0 trim2b m2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0lp m1_0 trim2 m2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0h m1_1 trim2 m2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_0hp m1_1 trim2b m2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1l m1_2 trim2b m2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1lp m1_2 trim2 m2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1h m1_3 trim2 m2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2_1hp m1_3 trim2b m2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0l m2_0 trim3b vptat vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0lp m2_0 trim3 vptat vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0h m2_1 trim3 vptat vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3_0hp m2_1 trim3b vptat vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
Cw_pg pg vss 20f
Cw_vptat vptat vss 10f
Cw_vref vref vss 10f
Cw_ladder ladder vss 5f
.ends element
