.subckt wordline_driver sel boost wl nwl vdd vss

* select inverse
xpsel sel_n sel vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; drives the wordline stage
xnsel sel_n sel vss vss sg13_lv_nmos w=2.5u l=0.13u ; sets the wordline's rising edge

* wordline, nand of sel_n and wl_release
* wl_release follows the nwl pull-up enable, so WL falls two stages after the nwl side is driven up
* and four after sel, and never onto a floating, kicked nwl
xpwl wl sel_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 32 access gates and wire
xpwlhold wl wl_release vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; keeper only
xnwl wl wl_release wl_fall vss sg13_lv_nmos w=4u l=0.13u ng=2
xnwlsel wl_fall sel_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* wordline release
xprelease wl_release pull_up_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xnrelease wl_release pull_up_n vss vss sg13_lv_nmos w=1u l=0.13u

* nwl low detector and settling delay
* the release waits for nwl to settle at 0 V, so a boost edge that arrives early cannot kick from a high level
xpdetect nwl_sense nwl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; ratioed 1 to 3, trips near the nmos threshold
xndetect nwl_sense nwl vss vss sg13_lv_nmos w=1.5u l=0.13u
xpsettle nwl_sense_n nwl_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ; sets the settling time, about 0.5 ns from nwl at 0.61 V to the kick at ss
xnsettle nwl_sense_n nwl_sense vss vss sg13_lv_nmos w=1u l=0.13u
xplow nwl_low nwl_sense_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlow nwl_low nwl_sense_n vss vss sg13_lv_nmos w=1u l=0.13u

* wordline up, row selected and nwl not yet low
* set_n rises as soon as nwl is seen low, so the enable pmos is off well before the release
* the detector input sits at the bottom of the stack, because it is high long before wl and sel
xpset1 set_n wl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpset2 set_n sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpset3 set_n nwl_sense_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnset1 set_n wl set_mid vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; trips near the access device's threshold on wl
xnset2 set_mid sel set_low vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xnset3 set_low nwl_sense_n vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2

* boost of the selected row
xboost sel boost boost_row vdd vss wordline_boost_gate

* release, boost high and nwl low
* boost_row sits at the bottom of each stack, because it comes first and leaves the middle node discharged
xprelease1 release_n boost_row vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xprelease2 release_n nwl_low vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnrelease1 release_mid boost_row vss vss sg13_lv_nmos w=1.2u l=0.13u
xnrelease2 release_n nwl_low release_mid vss sg13_lv_nmos w=1.2u l=0.13u

* nwl pull-down enable, set and not released
* between nwl low and the release the enable is held high only by its own charge
xppd pull_down set_n vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ; sets the wl-to-nwl gap: nwl reaches 0.61 V 106 ps after wl passes 0.4 V at ff, -20 C
xnpd1 pull_down sel_n vss vss sg13_lv_nmos w=1.5u l=0.13u ; pulls the enable low one stage after sel falls
xnpd2 pull_down_low boost_row vss vss sg13_lv_nmos w=4u l=0.13u ; release edge
xnpd3 pull_down nwl_low pull_down_low vss sg13_lv_nmos w=4u l=0.13u

* nwl pull-down
xnnwl nwl pull_down vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; nwl from 1.0 V to 0.61 V in about 40 ps at ss

* kick plate, falls only once the pull-down is off
xpkn1 kick_mid release_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; two in series
xpkn2 kick_n pull_down kick_mid vdd sg13_lv_pmos w=6u l=0.13u ng=2
xnkn1 kick_n release_n vss vss sg13_lv_nmos w=0.8u l=0.13u ; plate back up soon after the boost falls
xnkn2 kick_n pull_down vss vss sg13_lv_nmos w=0.8u l=0.13u
xpkick1 kick kick_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; restores the plate after nwl falls, so the read kicks from vdd
xpkick2 kick sel vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; plate up within one stage of sel falling, even with boost still high
xnkick1 kick kick_n kick_low vss sg13_lv_nmos w=4u l=0.13u ng=2 ; plate edge of about 0.1 ns
xnkick2 kick_low sel vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* kick and hold capacitors
* the bottom plates go on the driven nodes, so that their parasitics load the drivers and not nwl
* the depth still scales with vdd: the kick is set between the read current at ss, 1.08 V, cap bcs
* and the oxide at ss, 1.32 V, cap wcs, and the hold capacitor keeps most of nwl on MIM
xckick nwl kick cap_cmim w=5.645u l=5.645u
xchold nwl vss cap_cmim w=7.9u l=7.9u ; also divides the coupling from the cells onto the floating nwl

* nwl pull-up enable, not selected and kick plate high
xppu1 pull_up_n kick vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xppu2 pull_up_n sel_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; pull-up off before the pull-down starts
xnpu1 pull_up_n kick pull_up_mid vss sg13_lv_nmos w=2u l=0.13u
xnpu2 pull_up_mid sel_n vss vss sg13_lv_nmos w=2u l=0.13u

* nwl pull-up
xpnwl nwl pull_up_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; sees vdd minus nwl from gate to drain

.ends wordline_driver

* the row's boost gate, the only part of a row that the global boost reaches
* only the selected row's release gates switch with the global boost, which sees 1.1 um a row
.subckt wordline_boost_gate sel boost boost_row vdd vss
xpboost1 boost_row_n boost vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; with xnboost1 the 1.1 um a row on the global boost
xpboost2 boost_row_n sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds boost_row_n high in an idle row
xnboost1 boost_row_n boost boost_mid vss sg13_lv_nmos w=0.6u l=0.13u ; two in series, about the pmos strength
xnboost2 boost_mid sel vss vss sg13_lv_nmos w=0.6u l=0.13u ; as xnboost1
xpboostrow boost_row boost_row_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the release gates and the 4 um release edge device
xnboostrow boost_row boost_row_n vss vss sg13_lv_nmos w=1u l=0.13u ; falling edge not timed
.ends wordline_boost_gate
