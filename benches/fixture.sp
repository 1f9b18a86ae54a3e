* ---------------------------------------------------------------------------
* fixture.sp  bench sources and stage 2 load around stage 1
* ---------------------------------------------------------------------------
* The deck that includes this file supplies VDDA and VDDD, the clock, EN,
* RST_N, the stage instance X1, and the sources vind (differential input) and
* vload (the level stage 2 leaves on its capacitors during phi1).

.param rate_msps = 10
.param tclk      = {1u / (20 * rate_msps)}
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

* the bench starts inside slot 0, so conversion k starts at tfirst + k tconversion
* (tfirst is negative); the residue is read 40 ns into phi2
.csparam tfirst      = {-tclk / 2}
.csparam tconversion = {20 * tclk}
.csparam tjudge      = {18 * tclk}

* ===========================================================================
* References and input
* ===========================================================================
* They fall to 0 in 20 ns from drive_end, which only the stress deck brings
* inside its run, ahead of the supplies.
.param drive_end = 1
VDRIVE drive 0 pwl(0 1 {drive_end} 1 {drive_end + 20n} 0)
VREFPS refp_source 0 pwl(0 1.15 {drive_end} 1.15 {drive_end + 20n} 0)
RREFP  refp_source vrefp 25
VREFNS refn_source 0 pwl(0 0.55 {drive_end} 0.55 {drive_end + 20n} 0)
RREFN  refn_source vrefn 25
VCMS   cm_source   0 pwl(0 0.85 {drive_end} 0.85 {drive_end + 20n} 0)
RCM    cm_source   vcm   25

BINP inp_source 0 v = (0.85 + v(vind) / 2) * v(drive)
RINP inp_source vinp 50
BINN inn_source 0 v = (0.85 - v(vind) / 2) * v(drive)
RINN inn_source vinn 50

VTRIM0 trim0 0 {trim0 * vddd}
VTRIM1 trim1 0 {trim1 * vddd}
VTRIM2 trim2 0 {trim2 * vddd}
VTRIM3 trim3 0 {trim3 * vddd}
VTRIM4 trim4 0 {trim4 * vddd}

* ===========================================================================
* Stage 2 input network, half scale
* ===========================================================================
* Stage 2 samples during phi2 of stage 1; during phi1 it amplifies, and its
* capacitors' bottom plates sit at the level vload. The switch gates follow
* the controller's own phi1 and phi2, so they track a stopped clock.
.include stage2_load.sp

BS2   s2  0 v = v(x1.phi2)
BS2B  s2b 0 v = vddd - v(x1.phi2)
BS1   s1  0 v = v(x1.phi1)
BS1B  s1b 0 v = vddd - v(x1.phi1)
BLDP  load_p 0 v = 0.85 + v(vload) / 2
BLDN  load_n 0 v = 0.85 - v(vload) / 2
VTOP2 top2 0 0.55

XLP outp load_p top2 s2 s2b s1 s1b vdda 0 stage2_side
XLN outn load_n top2 s2 s2b s1 s1b vdda 0 stage2_side
