.subckt output_latch q qb le rst_n dout vdd vss

* equal input loads on q and qb
xpq q_n q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ fast rise into the clear stack
xnq q_n q vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the amplifier
xpqb qb_n qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as q
xnqb qb_n qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as q
xpqd q_d q_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ keeps the history of hold off q
xnqd q_d q_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ fast fall into the pmos stack
xpqbd qb_d qb_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as q
xnqbd qb_d qb_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ as q

* enable gated by reset
xple1 enable_n le vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drops the enable within 0.1 ns of a reset
xple2 enable_n rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as le
xnle1 enable_n le le_mid vss sg13_lv_nmos w=0.6u l=0.13u $ two in series
xnle2 le_mid rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ as le
xpen enable enable_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two stack gates
xnen enable enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ balanced
xprst rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xnrst rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* set: hold_n down, hold up
xnset hold_n qb_n set_n1 vss sg13_lv_nmos w=1u l=0.13u $ overpowers the minimum storage inverter
xnset_en set_n1 enable vss vss sg13_lv_nmos w=1u l=0.13u $ as the data device
xpset hold qb_d set_p1 vdd sg13_lv_pmos w=1u l=0.13u $ drives hold up at once, so neither node waits on the feedback
xpset_en set_p1 enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the data device

* clear: hold down, hold_n up
xnclr hold q_n clr_n1 vss sg13_lv_nmos w=1u l=0.13u $ as set
xnclr_en clr_n1 enable vss vss sg13_lv_nmos w=1u l=0.13u $ as set
xpclr hold_n q_d clr_p1 vdd sg13_lv_pmos w=1u l=0.13u $ as set
xpclr_en clr_p1 enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ as set

* reset
xnrst_hold hold rst vss vss sg13_lv_nmos w=0.6u l=0.13u $ both nodes driven, enable already off
xprst_hold hold_n rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as hold

* storage
xphold hold hold_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, written by the stacks
xnhold hold hold_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xphold_n hold_n hold vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum
xnhold_n hold_n hold vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* pin driver
xpout dout hold_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ kit buffer input and 10 fF in about 0.1 ns at ss
xnout dout hold_n vss vss sg13_lv_nmos w=1u l=0.13u $ balanced with the pmos

.ends output_latch
