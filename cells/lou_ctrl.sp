* lou_ctrl: clock-driven timing for one access
.subckt lou_ctrl CLK CENL WENL LE PCHB WLEN WE SAE QLE VDD VSS

* CLOCK DELAYS
* C1, C2 and C3 follow CLK by one, two and three long-channel inverter pairs.
* The falling edge walks down them: QLE on CLK, then SAE, WLEN and WE on C1,
* then PCHB on C2, and LE opens on C3.
XD1AN C1B CLK VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD1AP C1B CLK VDD NW sg13_lv_pmos w=0.60u l=0.40u
XD1BN C1 C1B VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD1BP C1 C1B VDD NW sg13_lv_pmos w=0.60u l=0.40u
XD2AN C2B C1 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD2AP C2B C1 VDD NW sg13_lv_pmos w=0.60u l=0.40u
XD2BN C2 C2B VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD2BP C2 C2B VDD NW sg13_lv_pmos w=0.60u l=0.40u
XD3AN C3B C2 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD3AP C3B C2 VDD NW sg13_lv_pmos w=0.60u l=0.40u
XD3BN C3 C3B VSS PW sg13_lv_nmos w=0.30u l=0.40u
XD3BP C3 C3B VDD NW sg13_lv_pmos w=0.60u l=0.40u

* SENSE DELAY
* Eight inverters from CLK set SAE once the data-line split at ss is at least twice
* the amplifier's offset, mean plus 3 sigma, with the compact slice's shorter data lines.
* The first drawing's wires slowed the all-long chain from 1.31 to 2.00 ns at ss,
* 12 fF of it on CHD, so the last four stages are short and XS8 drives CHD at 0.6/1.2.
XS1N H1 CLK VSS PW sg13_lv_nmos w=0.30u l=0.40u
XS1P H1 CLK VDD NW sg13_lv_pmos w=0.60u l=0.40u
XS2N H2 H1 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XS2P H2 H1 VDD NW sg13_lv_pmos w=0.60u l=0.40u
XS3N H3 H2 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XS3P H3 H2 VDD NW sg13_lv_pmos w=0.60u l=0.40u
XS4N H4 H3 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XS4P H4 H3 VDD NW sg13_lv_pmos w=0.60u l=0.40u
XS5N H5 H4 VSS PW sg13_lv_nmos w=0.30u l=0.13u
XS5P H5 H4 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS6N CH H5 VSS PW sg13_lv_nmos w=0.30u l=0.13u
XS6P CH H5 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS7N H7 CH VSS PW sg13_lv_nmos w=0.30u l=0.13u
XS7P H7 CH VDD NW sg13_lv_pmos w=0.60u l=0.13u
XS8N CHD H7 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XS8P CHD H7 VDD NW sg13_lv_pmos w=1.20u l=0.13u

* MODE
* RD = !CENL & WENL, WR = !CENL & !WENL
XWIN WENLB WENL VSS PW sg13_lv_nmos w=0.30u l=0.13u
XWIP WENLB WENL VDD NW sg13_lv_pmos w=0.60u l=0.13u
XRDNA RD CENL VSS PW sg13_lv_nmos w=0.40u l=0.13u
XRDNB RD WENLB VSS PW sg13_lv_nmos w=0.40u l=0.13u
XRDPA RD CENL RDM NW sg13_lv_pmos w=0.80u l=0.13u
XRDPB RDM WENLB VDD NW sg13_lv_pmos w=0.80u l=0.13u
XWRNA WR CENL VSS PW sg13_lv_nmos w=0.40u l=0.13u
XWRNB WR WENL VSS PW sg13_lv_nmos w=0.40u l=0.13u
XWRPA WR CENL WRM NW sg13_lv_pmos w=0.80u l=0.13u
XWRPB WRM WENL VDD NW sg13_lv_pmos w=0.80u l=0.13u

* PRECHARGE
* PCHB = !CENL & (CLK | C2) & !DND. A read ends with an early precharge once the
* output latch has closed and SAE has fallen, which also stops the amplifiers' pre-bias.
XPON ORB CLK POX PW sg13_lv_nmos w=0.80u l=0.13u
XPON2 ORB C2 POX PW sg13_lv_nmos w=0.80u l=0.13u
XPON3 POX DND VSS PW sg13_lv_nmos w=1.20u l=0.13u
XPOP ORB CLK POM NW sg13_lv_pmos w=1.20u l=0.13u
XPOP2 POM C2 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XPOP3 ORB DND VDD NW sg13_lv_pmos w=0.60u l=0.13u
XPAN PI CENL VSS PW sg13_lv_nmos w=0.60u l=0.13u
XPAN2 PI ORB VSS PW sg13_lv_nmos w=0.60u l=0.13u
XPAP PI CENL PAM NW sg13_lv_pmos w=1.80u l=0.13u
XPAP2 PAM ORB VDD NW sg13_lv_pmos w=1.80u l=0.13u
* two-stage buffer for 27 um of precharge gates and 100 um of wire
XPB1N PIB PI VSS PW sg13_lv_nmos w=0.80u l=0.13u
XPB1P PIB PI VDD NW sg13_lv_pmos w=1.60u l=0.13u
XPB2N PCHB PIB VSS PW sg13_lv_nmos w=2.40u l=0.13u
XPB2P PCHB PIB VDD NW sg13_lv_pmos w=4.80u l=0.13u

* WORDLINE ENABLE
* WLEN = !CENL & C1 & !WOFF. WOFF ends a read's wordline a fixed delay after SAE, so
* the bitlines swing only as far as the amplifier needs.
XWLN WI CENL VSS PW sg13_lv_nmos w=0.60u l=0.13u
XWLN2 WI C1B VSS PW sg13_lv_nmos w=0.60u l=0.13u
XWLN3 WI WOFF VSS PW sg13_lv_nmos w=0.60u l=0.13u
XWLP WI CENL WLM NW sg13_lv_pmos w=2.40u l=0.13u
XWLP2 WLM C1B WLM2 NW sg13_lv_pmos w=2.40u l=0.13u
XWLP3 WLM2 WOFF VDD NW sg13_lv_pmos w=2.40u l=0.13u
XWB1N WIB WI VSS PW sg13_lv_nmos w=0.80u l=0.13u
XWB1P WIB WI VDD NW sg13_lv_pmos w=1.60u l=0.13u
XWB2N WLEN WIB VSS PW sg13_lv_nmos w=2.40u l=0.13u
XWB2P WLEN WIB VDD NW sg13_lv_pmos w=4.80u l=0.13u

* WRITE ENABLE
* WE = WR & C1
XWEN WEI WR WEM PW sg13_lv_nmos w=0.80u l=0.13u
XWEN2 WEM C1 VSS PW sg13_lv_nmos w=0.80u l=0.13u
XWEP WEI WR VDD NW sg13_lv_pmos w=0.80u l=0.13u
XWEP2 WEI C1 VDD NW sg13_lv_pmos w=0.80u l=0.13u
XWEIN WE WEI VSS PW sg13_lv_nmos w=1.20u l=0.13u
XWEIP WE WEI VDD NW sg13_lv_pmos w=2.40u l=0.13u

* SENSE ENABLE
* SAE = RD & C1 & CHD & DND, so SAE falls after QLE at the read's end
XSEN SEI RD SEM1 PW sg13_lv_nmos w=1.60u l=0.13u
XSEN2 SEM1 C1 SEM2 PW sg13_lv_nmos w=1.60u l=0.13u
XSEN3 SEM2 CHD SEM3 PW sg13_lv_nmos w=1.60u l=0.13u
XSEN4 SEM3 DND VSS PW sg13_lv_nmos w=1.60u l=0.13u
XSEP SEI RD VDD NW sg13_lv_pmos w=0.80u l=0.13u
XSEP2 SEI C1 VDD NW sg13_lv_pmos w=0.80u l=0.13u
XSEP3 SEI CHD VDD NW sg13_lv_pmos w=0.80u l=0.13u
XSEP4 SEI DND VDD NW sg13_lv_pmos w=0.80u l=0.13u
XSEIN SAE SEI VSS PW sg13_lv_nmos w=1.50u l=0.13u
XSEIP SAE SEI VDD NW sg13_lv_pmos w=3.00u l=0.13u

* OUTPUT LATCH ENABLE
* QLE = RD & CLK & SAE delayed by four inverters & DNB. SO idles low, so QLE must
* wait until SO has resolved, or a 1 read after a 1 pulses Q low. A fixed delay is
* used rather than completion detection on SO and SOB, which would bring eight lines
* and a 4-input gate from the bit groups: at ss and 125 C it keeps QLE at least 50 ps
* behind the slowest amplifier over mismatch. XQD2 is a 0.6/1.2 driver because the
* first drawing put 12 fF on SD2A; the other three are long, since with XQD3 or XQD4
* short the fast-PMOS corners kept only 23 ps.
XQD1N SD1 SAE VSS PW sg13_lv_nmos w=0.30u l=0.40u
XQD1P SD1 SAE VDD NW sg13_lv_pmos w=0.60u l=0.40u
XQD2N SD2A SD1 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XQD2P SD2A SD1 VDD NW sg13_lv_pmos w=1.20u l=0.13u
XQD3N SD3 SD2A VSS PW sg13_lv_nmos w=0.30u l=0.30u
XQD3P SD3 SD2A VDD NW sg13_lv_pmos w=0.60u l=0.30u
XQD4N SD2 SD3 VSS PW sg13_lv_nmos w=0.30u l=0.30u
XQD4P SD2 SD3 VDD NW sg13_lv_pmos w=0.60u l=0.30u
XQLN QLI RD QLM1 PW sg13_lv_nmos w=1.00u l=0.13u
XQLN2 QLM1 SD2 QLM2 PW sg13_lv_nmos w=1.00u l=0.13u
XQLN3 QLM2 CLK QLM3 PW sg13_lv_nmos w=1.00u l=0.13u
XQLN4 QLM3 DNB VSS PW sg13_lv_nmos w=1.00u l=0.13u
XQLP QLI RD VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQLP2 QLI SD2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQLP3 QLI CLK VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQLP4 QLI DNB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XQLIN QLE QLI VSS PW sg13_lv_nmos w=1.00u l=0.13u
XQLIP QLE QLI VDD NW sg13_lv_pmos w=2.00u l=0.13u

* READ END
* K follows QLE by two long inverters, which cover the output latch taking SO at ss.
* DONE latches K until C3 falls, after SAE, WLEN and PCHB have taken the clock's own falling edge,
* so the read's end never reopens them. DONE resets before the next rising edge.
XKD1N K1 QLE VSS PW sg13_lv_nmos w=0.30u l=0.40u
XKD1P K1 QLE VDD NW sg13_lv_pmos w=0.60u l=0.40u
XKD2N K K1 VSS PW sg13_lv_nmos w=0.30u l=0.40u
XKD2P K K1 VDD NW sg13_lv_pmos w=0.60u l=0.40u
* DNB = !((K | DONE) & C3)
XDLN DNB K DLM PW sg13_lv_nmos w=0.40u l=0.13u
XDLN2 DNB DONE DLM PW sg13_lv_nmos w=0.40u l=0.13u
XDLN3 DLM C3 VSS PW sg13_lv_nmos w=0.40u l=0.13u
XDLP DNB C3 VDD NW sg13_lv_pmos w=0.40u l=0.13u
XDLP2 DNB K DLP NW sg13_lv_pmos w=0.80u l=0.13u
XDLP3 DLP DONE VDD NW sg13_lv_pmos w=0.80u l=0.13u
XDIN DONE DNB VSS PW sg13_lv_nmos w=0.30u l=0.13u
XDIP DONE DNB VDD NW sg13_lv_pmos w=0.60u l=0.13u
* DND, two inverters after DNB, orders SAE and PCHB after QLE at the read's end
XDD1N DN1 DNB VSS PW sg13_lv_nmos w=0.30u l=0.13u
XDD1P DN1 DNB VDD NW sg13_lv_pmos w=0.60u l=0.13u
XDD2N DND DN1 VSS PW sg13_lv_nmos w=0.60u l=0.13u
XDD2P DND DN1 VDD NW sg13_lv_pmos w=1.20u l=0.13u
* WOFF = SAE after three inverters, or DONE
XWD1N WS1 SAE VSS PW sg13_lv_nmos w=0.30u l=0.13u
XWD1P WS1 SAE VDD NW sg13_lv_pmos w=0.60u l=0.13u
XWD2N WS2 WS1 VSS PW sg13_lv_nmos w=0.30u l=0.13u
XWD2P WS2 WS1 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XWD3N WS3 WS2 VSS PW sg13_lv_nmos w=0.30u l=0.13u
XWD3P WS3 WS2 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XWON WOFF WS3 WOM PW sg13_lv_nmos w=0.60u l=0.13u
XWON2 WOM DNB VSS PW sg13_lv_nmos w=0.60u l=0.13u
XWOP WOFF WS3 VDD NW sg13_lv_pmos w=0.60u l=0.13u
XWOP2 WOFF DNB VDD NW sg13_lv_pmos w=0.60u l=0.13u

* LATCH ENABLE
* LE = !(CLK | C3). CLK sits next to the output, so the latches close within
* one gate of the rising edge and the 0.2 ns hold is met. XLEN is 2.4 um because
* the drawn LE line and the twelve latches' gates are about 50 fF: at 1.2 um the WEN
* latch took the next cycle's WEN at ss and -40 C.
XLEN LE CLK VSS PW sg13_lv_nmos w=2.40u l=0.13u
XLEN2 LE C3 VSS PW sg13_lv_nmos w=1.20u l=0.13u
XLEP LE CLK LEM NW sg13_lv_pmos w=4.00u l=0.13u
XLEP2 LEM C3 VDD NW sg13_lv_pmos w=4.00u l=0.13u

* RING TIES
* Rings 0.3 um wide, R = 1/(w l/9.8e-10 + 2(w+l)/9.8e-4). Both n-wells tie the one
* bulk node NW, and both p-regions PW.
* n+ rings of the lower two row pairs, sharing a bar, 103.3 um long: 4.1 ohm
XTN NW VDD ntap1 R=4.1 w=0.3u l=103.3u
* n+ ring of the top row pair, 67.4 um long: 6.3 ohm
XTN2 NW VDD ntap1 R=6.3 w=0.3u l=67.4u
* p+ ring of the bottom row pair, 66.6 um long: 6.4 ohm
XTP PW VSS ptap1 R=6.4 w=0.3u l=66.6u
* p+ rings of the upper two row pairs, sharing a bar, 101.7 um long: 4.2 ohm
XTP2 PW VSS ptap1 R=4.2 w=0.3u l=101.7u
.ends lou_ctrl
