* wake: EN buffers, logic supply header, WAKE timer and the logic reset

.subckt wake VDD VSS EN TM READY VBN ENI ENB WAKE VDDL RSTN

* enable buffers
XENBP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives ENI stage and local gates
XENBN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XENIP ENI ENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; fans out to bias and cmult
XENIN ENI ENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; fans out to bias and cmult
XTMBP TMB TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTMBN TMB TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

* logic supply header, on while EN and TM are high
XHDNP1 HDRG EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XHDNP2 HDRG TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XHDNN1 HDRG EN HDS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; pulls the wide header gate down
XHDNN2 HDS TM VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; pulls the wide header gate down
XHDR VDDL HDRG VDD VDD sg13_lv_pmos w=20u l=0.2u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; about 50 ohm on, L above minimum for leakage
XDECAP VSS VDDL VSS VSS sg13_lv_nmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; about 0.6 pF, only biased while the logic runs

* VDDL level, trips high so that the logic is released only on a full supply
XVLP VLB VDDL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; strong, raises the trip point
XVLN VLB VDDL VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak
* The inverter trips near 60% of VDD, so VDDLOK rises through a slow stage, about 40 ns, by
* which time VDDL is fully up (the header charges it within a few ns).
XVOP VDDLOK VLB VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, sets the delay
XVON VDDLOK VLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, VDDLOK falls at once
XVOC VDDLOK VSS cap_cmim w=6u l=6u  ; 54 fF, no gate leakage

* supply level, VDD minus two PMOS diode drops against an NMOS threshold, trips near 0.65 V at tt
* Without bias current SLY floats high and reads as a good supply, but then the timer below cannot
* run either, so WAKE stays high.
XSLD1 SLM SLM VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; diode, short so that ss stays well under 1.08 V
XSLD2 SLY SLY SLM VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; second diode
XSLS1 SLY VBN SLS1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; four bias units in series, about 6 nA
XSLS2 SLS1 VBN SLS2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XSLS3 SLS2 VBN SLS3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XSLS4 SLS3 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XSLIP VDDLOW SLY VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 1/50 of the diode, little static current
XSLIN VDDLOW SLY VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; trips near 0.3 V

* TM falling edge, about 40 ns pulse
XTDP TD1 TM VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, sets the delay
XTDN TD1 TM VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak
XTDC TD1 VSS cap_cmim w=6u l=6u  ; 54 fF, no gate leakage
XTD2P TMDEL TD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTD2N TMDEL TD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTD3P TMDLB TMDEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTD3N TMDLB TMDEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTFP1 TFS TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NOR, doubled for the series pair
XTFP2 TMFALL TMDLB TFS VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NOR
XTFN1 TMFALL TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XTFN2 TMFALL TMDLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

* hold, PREB low while EN is low, READY is low, VDD is low or TM has just fallen
XRDBP READYB READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRDBN READYB READY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XPRP1 PRS1 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR4 stack
XPRP2 PRS2 READYB PRS1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR4 stack
XPRP3 PRS3 VDDLOW PRS2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR4 stack
XPRP4 PREB TMFALL PRS3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR4 stack
XPRN1 PREB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XPRN2 PREB READYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XPRN3 PREB VDDLOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XPRN4 PREB TMFALL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

* fixed hold, 3.6 nA from VBN discharging 2.5 pF from VDD to the Schmitt threshold, about 620 us
* The multiplier's shunt devices come up 350 to 450 us after EN. The presets must open only once
* their idle has settled, because the K path holds any later change for seconds
* (doc/design_notes/wake-mismatch.md).
XPRE VC PREB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; recharges the cap within the 40 ns TM pulse
XTC VC VSS cap_cmim w=40.5u l=40.5u  ; 2.5 pF timing cap
XTS1 VC VBN TS1 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; seven bias units in series, about 3.6 nA
XTS2 TS1 VBN TS2 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XTS3 TS2 VBN TS3 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XTS4 TS3 VBN TS4 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XTS5 TS4 VBN TS5 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XTS6 TS5 VBN TS6 VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit
XTS7 TS6 VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bias unit

* Schmitt trigger on the timing cap, long devices limit crowbar on the slow ramp
XSTP1 STPM VC VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long
XSTP2 DONE VC STPM VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long
XSTN1 STNM VC VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long
XSTN2 DONE VC STNM VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long
XSTFP STPM DONE VSS VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; hysteresis feedback
XSTFN STNM DONE VDD VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; hysteresis feedback
* The flip is regenerative and would otherwise take a few ns. The transient's Newton steps
* cannot follow an edge that fast from 0.5 us steps, and with the kit's MOS model (no voltage
* limiting) a diverging step ends in NaN, so DONE and WAKE get capacitance that spreads the
* release over a few hundred ns.
XDONEC DONE VSS cap_cmim w=11.5u l=11.5u  ; 0.2 pF, no gate leakage

* WAKE driver
XWKP WAKE DONE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the cmult preset gates
* The release runs from 4 pF through a stacked pull-down, about 0.2 us. A weak long NMOS
* here leaked 1 to 1.5 nA more in power-down at ff_1v32_70c, and the stack on 0.3 pF released
* in tens of ns, fast enough for the transient to run away on WAKE again.
XWKN1 WAKE DONE WKS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, stacked for low leakage
XWKN2 WKS DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XWKC WAKE VSS cap_cmim w=51.6u l=51.6u  ; 4 pF, sets the release edge

* logic reset, RSTN = EN and TM and DONE and VDDLOK
XRSP1 RSTB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRSP2 RSTB TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRSP3 RSTB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRSP4 RSTB VDDLOK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum
XRSN1 RSTB EN RSS1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NAND4 stack
XRSN2 RSS1 TM RSS2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NAND4 stack
XRSN3 RSS2 DONE RSS3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NAND4 stack
XRSN4 RSS3 VDDLOK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; NAND4 stack
XRSOP RSTN RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; drives the logic's reset net
XRSON RSTN RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

.ends wake
