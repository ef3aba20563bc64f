* nowla_replica: the gm replica, MA and MB = the core's M1+M2 scaled 1/10, with chop switches,
* the cascode-gate cut, loads and a shared source resistor. Reasons: doc/datasheet.md.
* Ports: ga, gb (vb -/+ dV/2), xa, xb (the load heads' force pins: drains, Iref' in), xas, xbs
* (the load heads' sense pins, to the comparator: no dc), cal_en (1: on), chop (1: MA at gb,
* MB at ga), vc (cascode gate bias), vdd, vss.
.subckt nowla_replica ga gb xa xb xas xbs cal_en chop vc vdd vss
* complements of the logic inputs: minimum inverters
XIc1 chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIc2 chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u
XIe1 cal_enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIe2 cal_enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* chop switches: transmission gates at mid-rail; no dc current, so no error
XSa1n qa chopb ga vss sg13_lv_nmos w=1u l=0.13u
XSa1p qa chop  ga vdd sg13_lv_pmos w=2u l=0.13u
XSa2n qa chop  gb vss sg13_lv_nmos w=1u l=0.13u
XSa2p qa chopb gb vdd sg13_lv_pmos w=2u l=0.13u
XSb1n qb chopb gb vss sg13_lv_nmos w=1u l=0.13u
XSb1p qb chop  gb vdd sg13_lv_pmos w=2u l=0.13u
XSb2n qb chop  ga vss sg13_lv_nmos w=1u l=0.13u
XSb2p qb chopb ga vdd sg13_lv_pmos w=2u l=0.13u
* ma, mb: two of m1's 8 um instance each, 16 um = m1 / 10
XMA1 ma qa sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMA2 ma qa sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMB1 mb qb sr vss sg13_lv_nmos w=8u l=0.13u ng=4
XMB2 mb qb sr vss sg13_lv_nmos w=8u l=0.13u ng=4
* rs: shared, ls's dc drop for the pair (no differential degeneration): 7.8 ohm, n*r(ls)/2 =
* 6.9 ohm and 0.9 ohm more for the core's body term and the search's half code (doc/sizing.md).
* rppd, four in parallel, w 10 um l 0.93 um: within -8..+8 % over the passives' corners and
* -40..85 c, as ls's r is (rsil moved -31..+32 %: 2 % of gm at cold, bcs)
XRs1 sr vss vss rppd w=10u l=0.93u
XRs2 sr vss vss rppd w=10u l=0.93u
XRs3 sr vss vss rppd w=10u l=0.93u
XRs4 sr vss vss rppd w=10u l=0.93u
* cascodes: 32 um, m2's density (2 x ma); their gates are the cut (vc on, vss off)
XMA2c xa cg ma vss sg13_lv_nmos w=32u l=0.13u ng=16
XMB2c xb cg mb vss sg13_lv_nmos w=32u l=0.13u ng=16
* cut driver: pmos from vc (no dc current, gate exactly at vc), nmos to vss
XIg1 cg cal_enb vc vdd sg13_lv_pmos w=2u l=0.13u
XIg2 cg cal_enb vss vss sg13_lv_nmos w=1u l=0.13u
* loads: 400 ohm, 6 um wide for matching (rl*iref = 200 mv at tt)
XRLa xa vdd vss rppd w=6u l=8.9u
XRLb xb vdd vss rppd w=6u l=8.9u
* load caps: 1 pf holds the comparator's kickback under 0.3 mv; rl*c = 0.4 ns
XCLa xa vdd cap_cmim w=26u l=26u
XCLb xb vdd cap_cmim w=26u l=26u
* sense taps: the comparator reads each load head on a line of its own that carries no dc, so
* no iref' drop on the force line (0.25 % of gm an ohm) reaches it. each leaves the head through
* 22.9 ohm of rsil (w 1 um, l 2 um: a kit device, as lvs takes no ideal element, small and of
* low sheet resistance; no dc, so its value and mismatch make no error); with the
* comparator's input it is the kickback filter (a few ps). both sides the same
XRSa xa xas vss rsil w=1u l=2u
XRSb xb xbs vss rsil w=1u l=2u
.ends nowla_replica
