* lou_rowdec: static NAND row decoder and wordline drivers
.subckt lou_rowdec A2 A2B A3 A3B A4 A4B A5 A5B WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* PREDECODERS
* P0..P3 decode A3 A2, P4..P7 decode A5 A4. Each drives four NAND3 inputs.
XQ0NA QB0 A3B QM0 PW sg13_lv_nmos w=0.80u l=0.13u
XQ0NB QM0 A2B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ0PA QB0 A2B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ0PB QB0 A3B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ0IN P0 QB0 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ0IP P0 QB0 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ1NA QB1 A3B QM1 PW sg13_lv_nmos w=0.80u l=0.13u
XQ1NB QM1 A2 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ1PA QB1 A2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ1PB QB1 A3B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ1IN P1 QB1 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ1IP P1 QB1 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ2NA QB2 A3 QM2 PW sg13_lv_nmos w=0.80u l=0.13u
XQ2NB QM2 A2B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ2PA QB2 A2B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ2PB QB2 A3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ2IN P2 QB2 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ2IP P2 QB2 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ3NA QB3 A3 QM3 PW sg13_lv_nmos w=0.80u l=0.13u
XQ3NB QM3 A2 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ3PA QB3 A2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ3PB QB3 A3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ3IN P3 QB3 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ3IP P3 QB3 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ4NA QB4 A5B QM4 PW sg13_lv_nmos w=0.80u l=0.13u
XQ4NB QM4 A4B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ4PA QB4 A4B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ4PB QB4 A5B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ4IN P4 QB4 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ4IP P4 QB4 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ5NA QB5 A5B QM5 PW sg13_lv_nmos w=0.80u l=0.13u
XQ5NB QM5 A4 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ5PA QB5 A4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ5PB QB5 A5B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ5IN P5 QB5 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ5IP P5 QB5 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ6NA QB6 A5 QM6 PW sg13_lv_nmos w=0.80u l=0.13u
XQ6NB QM6 A4B VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ6PA QB6 A4B VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ6PB QB6 A5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ6IN P6 QB6 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ6IP P6 QB6 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQ7NA QB7 A5 QM7 PW sg13_lv_nmos w=0.80u l=0.13u
XQ7NB QM7 A4 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XQ7PA QB7 A4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ7PB QB7 A5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQ7IN P7 QB7 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQ7IP P7 QB7 VDD NW sg13_lv_pmos w=1.20u l=0.13u

* ROW GATES AND WORDLINE DRIVERS
* NAND3 1.2/0.6 with WLEN at the bottom of the stack, so the predecoded lines
* settle the upper nodes during precharge and WLEN alone times the rise.
* Driver 1.2/2.4 for 32 pass gates and 45 um of wordline.
XR0NA G0 P0 R0M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR0NB R0M1 P4 R0M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR0NC R0M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR0PA G0 P0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR0PB G0 P4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR0PC G0 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR0DN WL0 G0 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR0DP WL0 G0 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR1NA G1 P1 R1M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR1NB R1M1 P4 R1M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR1NC R1M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR1PA G1 P1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR1PB G1 P4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR1PC G1 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR1DN WL1 G1 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR1DP WL1 G1 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR2NA G2 P2 R2M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR2NB R2M1 P4 R2M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR2NC R2M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR2PA G2 P2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR2PB G2 P4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR2PC G2 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR2DN WL2 G2 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR2DP WL2 G2 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR3NA G3 P3 R3M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR3NB R3M1 P4 R3M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR3NC R3M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR3PA G3 P3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR3PB G3 P4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR3PC G3 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR3DN WL3 G3 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR3DP WL3 G3 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR4NA G4 P0 R4M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR4NB R4M1 P5 R4M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR4NC R4M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR4PA G4 P0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR4PB G4 P5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR4PC G4 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR4DN WL4 G4 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR4DP WL4 G4 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR5NA G5 P1 R5M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR5NB R5M1 P5 R5M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR5NC R5M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR5PA G5 P1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR5PB G5 P5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR5PC G5 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR5DN WL5 G5 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR5DP WL5 G5 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR6NA G6 P2 R6M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR6NB R6M1 P5 R6M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR6NC R6M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR6PA G6 P2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR6PB G6 P5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR6PC G6 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR6DN WL6 G6 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR6DP WL6 G6 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR7NA G7 P3 R7M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR7NB R7M1 P5 R7M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR7NC R7M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR7PA G7 P3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR7PB G7 P5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR7PC G7 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR7DN WL7 G7 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR7DP WL7 G7 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR8NA G8 P0 R8M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR8NB R8M1 P6 R8M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR8NC R8M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR8PA G8 P0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR8PB G8 P6 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR8PC G8 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR8DN WL8 G8 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR8DP WL8 G8 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR9NA G9 P1 R9M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR9NB R9M1 P6 R9M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR9NC R9M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR9PA G9 P1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR9PB G9 P6 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR9PC G9 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR9DN WL9 G9 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR9DP WL9 G9 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR10NA G10 P2 R10M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR10NB R10M1 P6 R10M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR10NC R10M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR10PA G10 P2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR10PB G10 P6 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR10PC G10 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR10DN WL10 G10 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR10DP WL10 G10 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR11NA G11 P3 R11M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR11NB R11M1 P6 R11M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR11NC R11M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR11PA G11 P3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR11PB G11 P6 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR11PC G11 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR11DN WL11 G11 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR11DP WL11 G11 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR12NA G12 P0 R12M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR12NB R12M1 P7 R12M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR12NC R12M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR12PA G12 P0 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR12PB G12 P7 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR12PC G12 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR12DN WL12 G12 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR12DP WL12 G12 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR13NA G13 P1 R13M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR13NB R13M1 P7 R13M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR13NC R13M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR13PA G13 P1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR13PB G13 P7 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR13PC G13 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR13DN WL13 G13 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR13DP WL13 G13 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR14NA G14 P2 R14M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR14NB R14M1 P7 R14M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR14NC R14M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR14PA G14 P2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR14PB G14 P7 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR14PC G14 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR14DN WL14 G14 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR14DP WL14 G14 VDD NW sg13_lv_pmos w=2.40u l=0.13u
XR15NA G15 P3 R15M1 PW sg13_lv_nmos w=1.20u l=0.13u
XR15NB R15M1 P7 R15M2 PW sg13_lv_nmos w=1.20u l=0.13u
XR15NC R15M2 WLEN VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR15PA G15 P3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR15PB G15 P7 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR15PC G15 WLEN VDD NW sg13_lv_pmos w=0.60u l=0.13u
XR15DN WL15 G15 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XR15DP WL15 G15 VDD NW sg13_lv_pmos w=2.40u l=0.13u

* RING TIES
* Rows are mirrored in pairs, so each row pair has its own n-well and facing rows
* share a p-region. 12 n+ rings 0.3 um wide round 5.10 x 3.15 um wells, 16.5 um
* each, and 13 p+ rings, 11 round 5.10 x 3.95 um regions (18.1 um) and the two at
* the ends round 5.10 x 2.37 um (14.9 um): 198 and 229 um in all. The strips narrow
* to 0.15 um under the gate columns.
* R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4) over the total length
XTN NW VDD ntap1 R=2.1 w=0.3u l=198u
XTP PW VSS ptap1 R=1.9 w=0.3u l=229u
.ends lou_rowdec
