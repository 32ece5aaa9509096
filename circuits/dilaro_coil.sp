* dilaro_coil: the oscillator's tank coil as a pi model (a b = the two ends, ct = centre tap, vss = substrate)
*
* This is a model of a component outside every drawn block (a centre-tapped symmetric spiral over the
* substrate): it is not a circuit of kit devices, so the ideal L, K, R and C below are allowed here and
* only here. It hangs on the oscillator's tank nodes ta/tb in the benches and in the top deck.
*
* Topology (pi model):
*     a --Lh--Rh-- ct --Rh--Lh-- b      the two halves, magnetically coupled (K = 0.6)
*     a --Cox--Rsub-- vss               oxide capacitance under each end, through a small substrate resistance
*     b --Cox--Rsub-- vss
*
* Sizes and their reasons:
*   Differential inductance L = 1.5 nH. A 1 nH coil was the first choice; it needs 1.58 pF differential at
*     4 GHz, most of it fixed MIM, and the kit's MIM moves +-11 % between corners, so its frequency moves
*     about 5 % (docs/notes/vco-tank-capacitance.md). At 1.5 nH the tank needs 0.9..1.3 pF over the range,
*     the fixed MIM share falls, and the parallel resistance Rp = Q*w*L = 377 ohm at 4 GHz halves the
*     current for a given swing: (pi/4)*1 V/377 ohm = 2.1 mA for 1 V differential peak. A larger coil would
*     make the transistors' and loads' capacitance (about 0.3 pF differential) too large a share for the
*     +-9 % range; a smaller one costs current in proportion and widens the corner spread.
*   Coupled halves (each half's first node is its dotted end, so the differential current adds M):
*     L = 2*(Lh + M) with M = K*Lh, so Lh = L/(2*(1+K)) = 0.46875 nH, K = 0.6 (typical of a symmetric
*     centre-tapped spiral).
*   Series loss: Q = w*L/Rs = 10 at 4 GHz gives Rs = 3.77 ohm differential, 1.885 ohm each side of ct.
*     A series loss makes Q (and the tank's Rp) rise with frequency. With the oxide capacitance included
*     the coil measures L = 1.52 nH and Q = 9.80 at 4 GHz (bench vco_coil_ac, tt): slightly under 10, kept
*     so (the conservative side for start-up and swing).
*   Oxide capacitance Cox = 30 fF from each end to the substrate (a coil of about 250 um across over
*     field oxide), with Rsub = 50 ohm of substrate contact: its loss is a parallel 35 kohm a side at 4 GHz,
*     negligible against the coil's own 190 ohm a side.
* ct is left unconnected in the complementary oscillator (it is the coil's virtual ground).
.subckt dilaro_coil a b ct vss
La  a  na  0.46875n
Ra  na ct  1.885
Rb  ct nb  1.885
Lb  nb b   0.46875n
Kab La Lb 0.6
Coxa a   sa  30f
Rsa  sa  vss 50
Coxb b   sb  30f
Rsb  sb  vss 50
.ends dilaro_coil
