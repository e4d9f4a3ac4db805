* shd_tdpl_phgen_x1 -- three-phase generator for TDPL: PRE_N, EVAL, DIS from
* one base clock CK at three times the TDPL cycle rate.
* Hand-written schematic (not derived from layout).
*
* State: two rising-edge static flip-flops (A, B), next A = B & !A (MNC*/MPC*:
* DA = NOR(BS, A)), next B = !A (flip-flop B's D is A's slave node AS = !A):
*   00 -> 01 -> 11 -> 00 ...  (10 -> 00: it starts itself from any state).
* One TDPL cycle = three CK periods: 00 pre-charge, 01 evaluate, 11 discharge.
* Each flip-flop is four clocked inverters and two inverters (C2MOS master-
* slave, transparent master while CK = 0), on a local CKN = !CK, CKP = !CKN.
*
* Outputs, each an interlock on the other outputs (so the non-overlap holds
* whatever the line loads and the corner, at the cost of one driver delay per
* gap), through a three-inverter driver (1, 2 and 4 fingers; the last one
* Wn 4 x 0.70, Wp 4 x 1.02 um):
*   PRE_N = B | EVAL | DIS      P0 = NOR3(B, EVAL, DIS): pre-charge starts only
*                               after EVAL and DIS have fallen
*   EVAL  = (B & PRE_N) | DIS   E0 = AOI21: evaluate starts only after PRE_N has
*                               risen, and is held until DIS has fallen
*   DIS   = A & EVAL            D0 = NAND(A, EVAL): discharge only inside EVAL
* Phase widths (CK 3 ns, 50 %; measured on the extracted cell with 80/80/130 fF
* on PRE_N/EVAL/DIS, scripts/sim/seq.tcl, reports/sequential.md):
*                 PRE_N low  EVAL high  DIS high  gaps PRE_N^>EVAL^, DISv>EVALv, EVALv>PRE_Nv
*   typ  (tt 1.20 V 25 C)    2.04 ns    6.05 ns   2.85 ns   0.40, 0.46, 0.51 ns
*   slow (ss 1.08 V 125 C)   1.43 ns    6.09 ns   2.76 ns   0.65, 0.75, 0.83 ns
* The evaluate phase before discharge (EVAL^ to DIS^) is one CK period minus the
* EVAL driver's lag (2.74 / 2.58 ns); pre-charge shrinks at the slow corner
* because its start waits for the DIS -> EVAL -> PRE_N chain (2.94 ns after the
* CK edge there).
.SUBCKT shd_tdpl_phgen_x1 CK PRE_N EVAL DIS VDD VSS
*.PININFO CK:I PRE_N:O EVAL:O DIS:O VDD:B VSS:B
* clock buffer: CKN = !CK, CKP = !CKN
MN0 CKN CK VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP0 CKN CK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN1 CKP CKN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP1 CKP CKN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* flip-flop A (rising edge, D = DA, Q = A, slave node AS = !A):
*   AMB = !AM; clocked inverters AM = !DA (CK=0), AM = !AMB (CK=1),
*   AS = !AMB (CK=1), AS = !A (CK=0); A = !AS
MNA0 AMB AM VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA0 AMB AM VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNA1 AN1 CKN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA2 AM DA AN1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA1 AP1 CKP VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPA2 AM DA AP1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNA3 AM AMB AN2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA4 AN2 CKP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA3 AM AMB AP2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPA4 AP2 CKN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNA5 AN3 CKP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA6 AS AMB AN3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA5 AP3 CKN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPA6 AS AMB AP3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNA7 AS A AN4 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNA8 AN4 CKN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA7 AS A AP4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPA8 AP4 CKP VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNA9 A AS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPA9 A AS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* flip-flop B (rising edge, D = AS, Q = B, slave node BS = !B):
*   BMB = !BM; clocked inverters BM = !AS (CK=0), BM = !BMB (CK=1),
*   BS = !BMB (CK=1), BS = !B (CK=0); B = !BS
MNB0 BMB BM VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB0 BMB BM VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNB1 BN1 CKN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNB2 BM AS BN1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB1 BP1 CKP VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPB2 BM AS BP1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNB3 BM BMB BN2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNB4 BN2 CKP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB3 BM BMB BP2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPB4 BP2 CKN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNB5 BN3 CKP VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNB6 BS BMB BN3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB5 BP3 CKN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPB6 BS BMB BP3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNB7 BS B BN4 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNB8 BN4 CKN VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB7 BS B BP4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPB8 BP4 CKP VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNB9 B BS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPB9 B BS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* next state: DA = NOR(BS, A) = B & !A
MNC0 DA BS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNC1 DA A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPC0 CP BS VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPC1 DA A CP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* D0 = NAND(A, EVAL)
MND0 D0 A DX VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MND1 DX EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPD0 D0 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPD1 D0 EVAL VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* P0 = NOR3(B, EVAL, DIS)
MNP0 P0 B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNP1 P0 EVAL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNP2 P0 DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPP0 PX1 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPP1 PX2 EVAL PX1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPP2 P0 DIS PX2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* E0 = !((B & PRE_N) | DIS)
MNE0 EX PRE_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNE1 E0 B EX VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MNE2 E0 DIS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPE0 EP PRE_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPE1 EP B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MPE2 E0 DIS EP VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* output drivers: three inverters each (1 finger; 2 fingers; 4 fingers 0.70/1.02)
MNPQ1 P1 P0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPPQ1 P1 P0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNPQ2 P2 P1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MPPQ2 P2 P1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=2
MNPQ3 PRE_N P2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=4
MPPQ3 PRE_N P2 VDD VDD sg13_lv_pmos w=1.02u l=0.13u ng=1 m=4
MNEQ1 E1 E0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPEQ1 E1 E0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNEQ2 E2 E1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MPEQ2 E2 E1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=2
MNEQ3 EVAL E2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=4
MPEQ3 EVAL E2 VDD VDD sg13_lv_pmos w=1.02u l=0.13u ng=1 m=4
MNDQ1 D1 D0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPDQ1 D1 D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNDQ2 D2 D1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=2
MPDQ2 D2 D1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=2
MNDQ3 DIS D2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=4
MPDQ3 DIS D2 VDD VDD sg13_lv_pmos w=1.02u l=0.13u ng=1 m=4
.ENDS
