* alpine_beacon top level
.include ind_q15.spice
.include match_in.spice
.include pa_driver.spice
.include match_inter.spice
.include pa_core.spice
.include match_out.spice
.include out_feedback.spice
.include bias_mirror.spice
.include ptat_ref.spice
.include cal_dac.spice
.include sense_res.spice
.include comparator.spice
.include level_up.spice
.include level_down.spice
.include sar_cosim.spice

.subckt alpine_beacon_analog RFIN RFOUT VCC VCCO VDDD VSS IREF BYPD BYPO
+ CAL_EN_L STROBE_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L CMP_L

* transmit path
XMIN RFIN B1 VSS match_in
XDRV B1 C1 VCC VSS BYPD pa_driver
XMINT C1 B2 VCC VSS match_inter
XCORE B2 C2 VCC VSS BYPO BREP REPC pa_core
XMOUT C2 RFOUT VCCO VSS match_out
XFBO C2 B2 VSS out_feedback

* bias and trim
XREF VCC VSS VBP IDRV ptat_ref
XDAC VCC VSS VBP CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IDAC REPC cal_dac
XMIR VCC VSS IDAC IDRV CAL_EN B1 B2 BREP bias_mirror
XSNS VCC VSS REPC IREF sense_res
XCMP VCC VSS IREF REPC STROBE CAL_EN CMP comparator

* level shifters
XLU0 VDDD VCC VSS CAL_EN_L CAL_EN level_up
XLU1 VDDD VCC VSS STROBE_L STROBE level_up
XLU2 VDDD VCC VSS CODE4_L CODE4 level_up
XLU3 VDDD VCC VSS CODE3_L CODE3 level_up
XLU4 VDDD VCC VSS CODE2_L CODE2 level_up
XLU5 VDDD VCC VSS CODE1_L CODE1 level_up
XLU6 VDDD VCC VSS CODE0_L CODE0 level_up
XLD0 VCC VDDD VSS CMP CMP_L level_down

* supply decoupling, 20 pF on each 2.5 V rail
* half of each bank sits behind about 5 Ohm to damp it against the supply bond wire
* A 2.5 V bank is drawn as two 58 um squares a half, since one MIM may not exceed 5625 um2.
XDC1A VCC VSS cap_cmim w=58u l=58u
XDC1B VCC VSS cap_cmim w=58u l=58u
XDC2A VCC DV1 cap_cmim w=58u l=58u
XDC2B VCC DV1 cap_cmim w=58u l=58u
XDR1 DV1 VSS VSS rppd w=41.4u l=0.5u
XDC3A VCCO VSS cap_cmim w=58u l=58u
XDC3B VCCO VSS cap_cmim w=58u l=58u
XDC4A VCCO DV2 cap_cmim w=58u l=58u
XDC4B VCCO DV2 cap_cmim w=58u l=58u
XDR2 DV2 VSS VSS rppd w=41.4u l=0.5u
XDC5 VDDD VSS cap_cmim w=58u l=58u
XDC6 VDDD DV3 cap_cmim w=58u l=58u
XDR3 DV3 VSS VSS rppd w=41.4u l=0.5u
.ends alpine_beacon_analog

.subckt alpine_beacon RFIN RFOUT VCC VCCO VDDD VSS IREF CLK RST_N DONE CODE4 CODE3 CODE2 CODE1 CODE0 BYPD BYPO
XANA RFIN RFOUT VCC VCCO VDDD VSS IREF BYPD BYPO CAL_EN STROBE CODE4 CODE3 CODE2 CODE1 CODE0 CMP alpine_beacon_analog
XSAR VDDD VSS CLK RST_N CMP CAL_EN STROBE DONE CODE4 CODE3 CODE2 CODE1 CODE0 sar_cosim
.ends alpine_beacon
