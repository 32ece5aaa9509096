# Pump layout: stubs from both sides of one channel pass each other

**Seen.** The first drawing of the leg array (layout/dilaro_cp.tcl, Magic's drc(full) on
build/layout/dilaro_cp.mag, the script run by hand) had 12 metal1 spacing errors (met1.2) in the
channel between the PMOS and the NMOS switch rows, all near x = 100.7 um: the PMOS switch of leg 11
sent its dum stub down while the NMOS switch below sent its vctrl stub up, 0.04 um apart.

**Cause.** In a channel reached from the row above and the row below, a stub from above to a low track
and a stub from below to a higher track overlap in height between the two tracks. Whenever the two
stubs' x come within 0.4 um they clash, and had they met exactly, vctrl and dum would have been shorted
with no spacing error for DRC to find. The PMOS and NMOS legs have different pitches (8.6 and 5.44 um),
so such meetings are bound to happen somewhere along the array.

**Fix.** The channel between the switch rows is two channels: the PMOS switches' tracks above (vctrl,
vdd, dum, vrep from the bottom) and the NMOS switches' below (vrep, dum, vss, vctrl), mirrored so that
vctrl and dum run alike (vctrl in the middle, each dum track behind a supply track); spines at both
ends of the array join the two copies of vctrl and of dum. The other two-sided channels are safe by
placement: by the source rows, the only stubs from both sides that overlap in height are those of the
base leg's and the acquisition legs' source nodes (ps0 / ps1, ns0 / ns1), which lie in different legs,
several um apart; and the driver strips put each NMOS strip over a PMOS strip with the same gate order,
so the two gate stubs that meet at one x are one net. Magic's drc(full) then found no error in the
array.
