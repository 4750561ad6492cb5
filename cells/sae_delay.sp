* entry gate, low while start is high and either the previous tap or the launch of a selected
* stage is high
.subckt sae_delay_entry launch select previous start enter_n vdd vss
xpstart enter_n start vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; clears the stage as start falls
xpprevious enter_n previous upper vdd sg13_lv_pmos w=0.3u l=0.13u
xplaunch upper launch vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpselect upper select vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnstart enter_n start lower vss sg13_lv_nmos w=0.6u l=0.13u ; three in series on the entry path
xnprevious lower previous vss vss sg13_lv_nmos w=0.6u l=0.13u
xnselect lower select entry vss sg13_lv_nmos w=0.6u l=0.13u
xnlaunch entry launch vss vss sg13_lv_nmos w=0.3u l=0.13u ; eight of these load launch, only one conducts
.ends sae_delay_entry

.subckt sae_delay_stage launch select previous start tap vdd vss
xentry launch select previous start enter_n vdd vss sae_delay_entry
xpslow tap enter_n vdd vdd sg13_lv_pmos w=0.25u l=0.13u ; sets the step, 0.15 ns at ss
xnslow tap enter_n vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sae_delay_stage

.subckt sae_delay_nor3 a b c out vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpc out c m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xna out a vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.15u l=0.13u
xnc out c vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sae_delay_nor3

.subckt sae_delay start trim0 trim1 trim2 rst_n sae vdd vss

* offset ramp
* code 0 is set by the width of xcramp alone, about 0.14 ns a micron at ss, 1.08 V, -20 C. The
* width puts code 1 at 2.26 ns from start there, where the macro bench read 119.7 mV at sense
* enable in the CI run of 4dd1eb9, which leaves room for the MIM-low crossing (about 10% less)
* the stack current is nearly flat with temperature and the detector trips earlier when hot, so
* the offset shortens at 85 C as the cell read speeds up
xpstart_n start_n start vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnstart_n start_n start vss vss sg13_lv_nmos w=0.6u l=0.13u
xpramp1 ramp_mid1 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; four short ones in series, flat with temperature
xpramp2 ramp_mid2 vss ramp_mid1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpramp3 ramp_mid3 vss ramp_mid2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpramp4 ramp start_n ramp_mid3 vdd sg13_lv_pmos w=0.3u l=0.13u ; switches at the ramp end, so the stack starts from vdd at every read
xnempty ramp start_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; empties the ramp within two gates of start falling
xcramp vdd ramp vdd vdd sg13_lv_pmos w=7.69u l=0.13u ; gate capacitor, the offset knob: code 1 over 100 mV at the MIM-low crossing
xpdetect ramp_n ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndetect ramp_n ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
xplaunch launch ramp_n vdd vdd sg13_lv_pmos w=0.7u l=0.13u ; eight entry gates
xnlaunch launch ramp_n vss vss sg13_lv_nmos w=0.35u l=0.13u

* trim inverses
xpt0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt0 trim0_n trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt1 trim1_n trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpt2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnt2 trim2_n trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* one-hot entry selects
xd0 trim2 trim1 trim0 select0 vdd vss sae_delay_nor3
xd1 trim2 trim1 trim0_n select1 vdd vss sae_delay_nor3
xd2 trim2 trim1_n trim0 select2 vdd vss sae_delay_nor3
xd3 trim2 trim1_n trim0_n select3 vdd vss sae_delay_nor3
xd4 trim2_n trim1 trim0 select4 vdd vss sae_delay_nor3
xd5 trim2_n trim1 trim0_n select5 vdd vss sae_delay_nor3
xd6 trim2_n trim1_n trim0 select6 vdd vss sae_delay_nor3
xd7 trim2_n trim1_n trim0_n select7 vdd vss sae_delay_nor3

* tap chain
* the launch enters at the stage of the code and runs down to tap0; the stages above the entry
* see neither the launch nor a previous tap, so they never switch
xs7 launch select7 vss start tap7 vdd vss sae_delay_stage
xs6 launch select6 tap7 start tap6 vdd vss sae_delay_stage
xs5 launch select5 tap6 start tap5 vdd vss sae_delay_stage
xs4 launch select4 tap5 start tap4 vdd vss sae_delay_stage
xs3 launch select3 tap4 start tap3 vdd vss sae_delay_stage
xs2 launch select2 tap3 start tap2 vdd vss sae_delay_stage
xs1 launch select1 tap2 start tap1 vdd vss sae_delay_stage
xs0 launch select0 tap1 start tap0 vdd vss sae_delay_stage

* tap buffer
* an entry gate that is never selected loads tap0 as the other taps are loaded, so code 1 adds a
* full step
xbuffer vss vss tap0 start buffer_n vdd vss sae_delay_entry
xpbuffer buffer buffer_n vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives the enable gate
xnbuffer buffer buffer_n vss vss sg13_lv_nmos w=1u l=0.13u

* sense enable, held low by reset
xpgtap gate_n buffer vdd vdd sg13_lv_pmos w=2u l=0.13u
xpgreset gate_n rst_n vdd vdd sg13_lv_pmos w=6u l=0.13u ; sae low 0.18 ns after reset at ss
xngtap gate_n buffer gate_mid vss sg13_lv_nmos w=4u l=0.13u
xngreset gate_mid rst_n vss vss sg13_lv_nmos w=4u l=0.13u
xpd sae gate_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; 130 fF of amplifiers and line in about 0.1 ns at ss
xnd sae gate_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; reset fall
.ends sae_delay
