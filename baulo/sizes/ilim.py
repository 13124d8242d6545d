from baulo.sizing import Fixed, Sized

CELL = "baulo_ilim"
DEVICES = [
    Fixed(("XREP",), "pfet", width=4.0, length=0.5, why="P1 replica, 1/1000 of 4000 um"),
    Sized(("XNB",), "nfet", length=1.0, gm_id=12, current=5e-6, why="ILIM_BIAS diode"),
    Sized(("XAT",), "nfet", length=1.0, gm_id=12, current=2.5e-6, why="V-to-I amplifier tail, half of ILIM_BIAS"),
    Sized(("XA1", "XA2"), "nfet", length=1.0, gm_id=15, current=1.25e-6, why="V-to-I pair, gm/ID 15"),
    Sized(("XA3", "XA4"), "pfet", length=1.0, gm_id=12, current=1.25e-6, why="V-to-I mirror load"),
    Sized(("XMF",), "nfet", length=1.0, gm_id=10, current=20e-6, why="follower onto the reference resistor"),
    Sized(tuple(f"XPR{i}" for i in range(20)) + ("XPRM",), "pfet", length=1.0, gm_id=10, current=1e-6,
          why="reference mirror, 20 units to one"),
    Sized(tuple(f"XNR{i}" for i in range(20)) + ("XNRM",), "nfet", length=1.0, gm_id=10, current=1e-6,
          why="replica mirror, 20 units to one"),
    Fixed(("XCSW",), "pfet", width=2.0, length=0.5, why="disconnects the Miller cap in RUN, also its zero-nulling resistor"),
    Fixed(("XCSWN",), "nfet", width=2.0, length=0.5,
          why="NMOS half of the Miller switch, on at the soft-start level; at most 12 kOhm with XCSW"),
    Sized(("XPU",), "pfet", length=0.5, gm_id=10, current=40e-6, why="EAOUT pull-up, outpulls the amplifier sink"),
    Sized(("XRC",), "pfet", length=0.5, gm_id=10, current=20e-6, why="replica cascode, holds the drain near VOUT"),
    Sized(("XMX",), "pfet", length=0.5, gm_id=10, current=2e-6, why="VOUT level shift, XRC density"),
    Sized(("XMXS",), "nfet", length=1.0, gm_id=12, current=2e-6, why="level shift sink from ILIM_BIAS"),
    Fixed(("XREN",), "pfet", width=4.0, length=0.5, why="replica enable, drop only"),
    Fixed(("XCPU",), "pfet", width=0.42, length=0.5, why="holds the pull-up off when disabled"),
    Fixed(("XNEN",), "nfet", width=2.0, length=0.5, why="ILIM_BIAS enable, drop only"),
    Fixed(("XNOFF", "XAOFF"), "nfet", width=0.42, length=0.5, why="clamps a gate when disabled"),
    Fixed(tuple(f"XRR{i}" for i in range(4)), "res", width=1.0, length=45.0,
          why="15 k unit, 60 k sets 20 uA from VREF"),
]
