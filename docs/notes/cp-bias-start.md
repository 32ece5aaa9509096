# Charge pump: slow bias start in a bench started with uic

Seen: the first PFD + pump + filter transients (pfd_cp_spe.sp, tt, started with `uic`) gave a net
charge per cycle that hardly moved with the input offset (3.7 fC at every offset from -300 to +300 ps);
the PMOS gate line vbp sat at 1.74 V (sources off) and the NMOS bias node at 0.27 V after 12 ns.

Cause: with `uic` every node starts at 0 V, and the pump's NMOS bias node (ibias: ~90 unit gates of
5 x 1 um, ~4 pF) charges from the 20 uA bias current in ~150 ns; the pump was not yet biased.

Fix: the benches compute the operating point with the filter's .ic (no `uic`), as in the loop where
the bias has long settled before the band search ends. For the lead: the pump needs ~150-200 ns
after the bias block starts before its currents are right. (It once needed as long after its own en
too; since the pump's bias lines no longer follow en, it is on as en rises: see the note on the pump's
enable order.)

Also seen: ngspice stops with "timestep too small" on the fb source when fb's edges fall within
~5 ps of ref's (offsets of +-5 ps); the offset sweeps use |dt| >= 10 ps and dt = 0.
