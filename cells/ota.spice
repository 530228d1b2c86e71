* folded cascode OTA with SC CMFB
.subckt ota vdd vss inp inn outp outn vcmo ib phi1 phi2 phi1b phi2b cmfb ctrl
* Junctions use as=ad=wf*0.34u*n and ps=pd=(2*wf+0.68u)*n, with finger width wf and
* n = floor(ng/2) + 1 outer diffusions.

* bias input
* Degenerated diode, the mirror master of the sinks and the fixed tail.
XMB0a ib ib b0m vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB0b b0m ib b0s vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRB0 b0s vss vss rppd w=0.5u l=389u b=0

* pMOS source bias, 0.5 uA
* Every pMOS on vbp has the top sources' 10u fingers, or half of one.
XMB1a vbp ib b1m vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB1b b1m ib b1s vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRB1 b1s vss vss rppd w=0.5u l=389u b=0
XRPB vdd pbs vss rppd w=0.5u l=389u b=0
XMPB vbp vbp pbs vdd sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* nMOS cascode bias, 0.25 uA
* A cascode replica over a resistor puts the sink drains near 0.3 V. The PTAT
* drop follows the sinks' own degeneration drop and saturation voltage.
XRPN vdd pns vss rppd w=0.5u l=778u b=0
XMPN vcn vbp pns vdd sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC vcn vcn ncs vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRNC ncs vss vss rppd w=0.5u l=2240u b=0

* CMFB level, 0.125 uA
* Unit of the CMFB control device, so vcmb is that device's nominal gate level.
XRPM vdd pms vss rppd w=0.5u l=1556u b=0
XMPM vcmb vbp pms vdd sg13_lv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCR vcmb vcmb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pMOS cascode bias, 0.25 uA
* Long narrow diode in strong inversion puts the fold nodes near vdd - 0.25 V at
* -40 C and vdd - 0.36 V at 125 C. Its length splits that room between the top
* sources and the cascodes at the slow corner.
XMQa vcp ib qm vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQb qm ib qs vss sg13_lv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRQ qs vss vss rppd w=0.5u l=778u b=0
XMPCa vcp vcp pcm vdd sg13_lv_pmos w=0.5u l=8.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPCb pcm vcp vdd vdd sg13_lv_pmos w=0.5u l=8.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* 320 um2 each for offset. A wide, short gate keeps the pair in deep weak inversion,
* which holds its load on the virtual ground near 500 fF and raises gm.
XM1 foldn inp tail vss sg13_lv_nmos w=80u l=4u ng=8 as=17p ad=17p ps=103.4u pd=103.4u
XM2 foldp inn tail vss sg13_lv_nmos w=80u l=4u ng=8 as=17p ad=17p ps=103.4u pd=103.4u

* fixed tail, 0.5 uA
XMTa tail ib tm vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMTb tm ib ts vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRT ts vss vss rppd w=0.5u l=389u b=0

* CMFB-controlled tail, 0.5 uA nominal
* Output common mode is set through the tail, so this device adds no differential offset.
* Weak inversion without degeneration gives the common-mode loop a gm close to the pair's.
XMC tail ctrl vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.04p ad=2.04p ps=14.04u pd=14.04u

* top current sources, 1 uA
* Source degeneration lowers their gm, and so their share of the input offset.
* Wide for a low saturation voltage, because at slow and -40 C the fold nodes have
* little room between these and the cascodes.
XRPP vdd spp vss rppd w=0.5u l=195u b=0
XMPP foldp vbp spp vdd sg13_lv_pmos w=40u l=10u ng=4 as=10.2p ad=10.2p ps=62.04u pd=62.04u
XRPN2 vdd spn vss rppd w=0.5u l=195u b=0
XMPN2 foldn vbp spn vdd sg13_lv_pmos w=40u l=10u ng=4 as=10.2p ad=10.2p ps=62.04u pd=62.04u

* pMOS cascodes
* At 4u/2u, VSG falls less with temperature than that of a shorter or wider device,
* so the fold nodes stay high enough for the input pair at 125 C. The length also
* adds output resistance.
XMCPp outp vcp foldp vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCPn outn vcp foldn vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nMOS cascodes
XMCNp outp vcn snp vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCNn outn vcn snn vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bottom current sinks, 0.5 uA
* Degenerated like the top sources, L for offset.
XMNpa snp ib nmp vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNpb nmp ib nsp vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRNp nsp vss vss rppd w=0.5u l=389u b=0
XMNna snn ib nmn vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNnb nmn ib nsn vss sg13_lv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRNn nsn vss vss rppd w=0.5u l=389u b=0

* CMFB sense capacitors
XCCp outp cmfb cap_cmim w=4.4u l=4.4u
XCCn outn cmfb cap_cmim w=4.4u l=4.4u

* CMFB switched capacitors
XCSp tsp bsp cap_cmim w=4.4u l=4.4u
XCSn tsn bsn cap_cmim w=4.4u l=4.4u

* refresh to vcmo and vcmb during phi1
XS1pn tsp phi1 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS1pp tsp phi1b vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS2pn bsp phi1 vcmb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS2pp bsp phi1b vcmb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS1nn tsn phi1 vcmo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS1np tsn phi1b vcmo vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS2nn bsn phi1 vcmb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS2np bsn phi1b vcmb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* parallel with the sense capacitors during phi2
XS3pn tsp phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS3pp tsp phi2b outp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS4pn bsp phi2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS4pp bsp phi2b cmfb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS3nn tsn phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS3np tsn phi2b outn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XS4nn bsn phi2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS4np bsn phi2b cmfb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* estimated wire loads
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_cmfb cmfb vss 2f
.ends ota
