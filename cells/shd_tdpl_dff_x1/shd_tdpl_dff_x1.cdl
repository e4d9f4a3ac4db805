* shd_tdpl_dff_x1 -- TDPL data flip-flop: Q = D of the previous cycle.
* Hand-written schematic (not derived from layout).
*
* Structure (the TDPL flip-flop paper, ../shared/refs 000_*): an input TDPL
* inverter, a transmission-gate set/reset driver, a NAND SR latch (active-low
* set/reset, set = reset = 1 holds) and an output TDPL inverter, dual-rail
* pre-charged like every TDPL output.
*
* Phases (DEVELOPERS.md): ONE control set (PRE_N, EVAL, DIS) for logic and
* registers; pre-charge PRE_N=0, evaluate EVAL=1, discharge DIS=1 with EVAL
* held.
*   - Input inverter (MN0-MN8, MP0-MP5; A=D, A_N=D_N, Y=S, Y_N=R): evaluates
*     with the logic; the first data rail to rise pulls S (D=1) or R (D=0)
*     low, and its cross-coupled pair ignores later input changes.  Its
*     discharge devices and headers run on DISD, not DIS (see below).
*   - Driver (MN20/MP20, MN23/MP23 transmission gates S->SN, R->RN; MP21,
*     MP22 pull-ups): EN=1 passes S/R to the latch's set/reset; EN=0 holds
*     SN = RN = 1, so the latch never sees set = reset = 0.
*       EN  = EVAL & OQ & (Q | Q_N)       (ENN = !EN, ENL = !EN for the PMOS)
*     i.e. EN is high only during evaluate AND once exactly one output rail
*     has fallen.  It therefore opens only after the output inverter has
*     decided (an interlock, not a race: the latch cannot change under the
*     output inverter whatever the load on Q/Q_N), closes when the output
*     rails are discharged, and stays closed through the gap after discharge
*     (DIS falls before EVAL: both output rails low, so EN = 0).
*       DISD = DIS & !EN = NOR(DISN, EN)
*     delays the input inverter's discharge until the transmission gates are
*     closed, so the discharging rail never reaches the latch.
*   - Latch (MP30-MP37/MN30-MN37): QL = !(SN & QLN), QLN = !(RN & QL).
*   - Output inverter (MN50-MN58, MP50-MP55; A=QLN, A_N=QL, Y=Q, Y_N=Q_N):
*     on the same phases.  It evaluates at the start of the next evaluate from
*     the value the latch holds, and its cross-coupled pair keeps that result
*     when the latch takes the new data later in the same evaluate.
*     Latency: D captured in cycle n appears on Q/Q_N in cycle n+1.
*
* Deviation from the paper: there the output inverter runs on a second,
* complementary phase set and evaluates during the input inverter's discharge.
* This library distributes ONE phase set (three lines per row); so both
* inverters share it, the output inverter evaluates one cycle later from the
* latch, and the EN interlock above replaces the phase offset as the guard
* against the latch changing under the output inverter.  Cost: one cycle of
* latency and 22 transistors of control (DISN, DISD, EN, ENL, ENN, OQ).
.SUBCKT shd_tdpl_dff_x1 D D_N PRE_N EVAL DIS Q Q_N VDD VSS
*.PININFO D:I D_N:I PRE_N:I EVAL:I DIS:I Q:O Q_N:O VDD:B VSS:B
* input TDPL inverter
MP0 S PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP1 R PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP2 IHL DISD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP3 IHR DISD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP4 S R IHL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP5 R S IHR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN0 S DISD VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 S R IXL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN3 IXL D IZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN5 IZL EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN6 IZR EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN8 IXR D_N IZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN2 R S IXR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN7 R DISD VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* DISN = !DIS; DISD = NOR(DISN, EN)
MN10 DISN DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP10 DISN DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN11 DISD DISN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN12 DISD EN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP11 DQ DISN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP12 DISD EN DQ VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* EN = !ENN; ENL = !EN
MN13 EN ENN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP13 EN ENN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN14 ENL EN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP14 ENL EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* set/reset driver: transmission gates S->SN, R->RN and hold pull-ups
MN20 S EN SN VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP20 S ENL SN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP21 SN EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP22 RN EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN23 R EN RN VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP23 R ENL RN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* NAND SR latch
MP30 QL SN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP31 QL QLN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN30 QL SN LA VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN31 LA QLN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP32 QLN QL VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP33 QLN RN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN32 LB QL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN33 QLN RN LB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* ENN = !(EVAL & OQ & (Q | Q_N))
MN40 EA Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN41 EA Q_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN42 EA EVAL EB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN43 EB OQ ENN VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP40 EC Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP41 ENN Q_N EC VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP42 ENN EVAL VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP43 ENN OQ VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* OQ = NAND(Q, Q_N): one output rail has fallen
MN44 OQ Q OX VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN45 OX Q_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP44 OQ Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP45 OQ Q_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* output TDPL inverter
MP50 Q PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP51 Q_N PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP52 OHL DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP53 OHR DIS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP54 Q Q_N OHL VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP55 Q_N Q OHR VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN50 Q DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN51 Q Q_N OXL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN53 OXL QLN OZL VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN55 OZL EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN56 OZR EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN58 OXR QL OZR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN52 Q_N Q OXR VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN57 Q_N DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ENDS
