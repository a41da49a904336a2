"""The half circuit's small-signal figures at one operating point: intrinsic parts from the gm/ID tables, overlap
and junction capacitances from the drawn devices."""

from douse.ota.polezero import Half


def node_capacitances(point, extrinsic, cc):
    """(c1, co1, cy, cgd5, cout) in F. M2's body sits at its source, so its drain junction lies between o1 and x;
    it is counted at o1, where the impedance is high."""
    device, outer = point.devices, extrinsic
    m1, m2, m3, m4, m5, m6 = (device[role] for role in ("M1", "M2", "M3", "M4", "M5", "M6"))
    e1, e2, e3, e4, e5, e6 = (outer[role] for role in ("M1", "M2", "M3", "M4", "M5", "M6"))
    c1 = m1.cgd + e1.cgdo + e1.capbd + m2.cgs + e2.cgso + e2.capbs
    co1 = (m2.cgd + e2.cgdo + e2.capbd + m3.cgd + e3.cgdo + e3.capbd
           + m5.cgg - m5.cgd + e5.cgso)
    if "M7" in device:
        co1 += device["M7"].cgd + outer["M7"].cgdo + outer["M7"].capbd
    cy = m3.cgs + e3.cgso + e3.capbs + m4.cgd + e4.cgdo + e4.capbd
    cgd5 = m5.cgd + e5.cgdo
    cout = e5.capbd + m6.cgd + e6.cgdo + e6.capbd
    return c1, co1, cy, cgd5, cout


def half(point, extrinsic, cc, o1_load=0.0):
    """Half at one point for a Cc of cc (F), with o1_load (F) more from each first-stage output to ground."""
    device = point.devices
    c1, co1, cy, cgd5, cout = node_capacitances(point, extrinsic, cc)
    co1 += o1_load
    gds7 = device["M7"].gds if "M7" in device else 0.0
    return Half(gm1=device["M1"].gm, gds1=device["M1"].gds, gm2=device["M2"].gm, gmb2=device["M2"].gmb,
                gds2=device["M2"].gds, gm3=device["M3"].gm, gmb3=device["M3"].gmb, gds3=device["M3"].gds,
                gds4=device["M4"].gds, gds7=gds7, gm5=device["M5"].gm, gds5=device["M5"].gds,
                gds6=device["M6"].gds, c1=c1, co1=co1, cy=cy, cgd5=cgd5, cout=cout, cc=cc,
                gm4=device["M4"].gm, gm6=device["M6"].gm, gds0=device["M0"].gds,
                gm7=device["M7"].gm)
