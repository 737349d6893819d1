* =============================================================================
* se_delay.sp  Sense-enable timing from the replica word line
* =============================================================================

.subckt se_delay rwl rden sae vdd vss

* replica word-line detector
* A wide NMOS against a narrow PMOS trips early enough to follow rwl at the
* 75 % level, where rwl peaks at 0.81 V on a 1.08 V supply.
xdetp   rwl_b rwl   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdetn   rwl_b rwl   vss vss sg13_lv_nmos w=0.60u l=0.13u
xtruep  rwl_q rwl_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xtruen  rwl_q rwl_b vss vss sg13_lv_nmos w=0.30u l=0.13u

* delay line
* Four long-channel stages set the interval from the word line to SAE. The
* interval is shortest at ff -40 C, where it must still exceed 0.5 ns, and
* it must open the extracted data lines to six offset sigmas of the latch
* for a weak cell at slow. L 0.45 gives 0.56 ns at ff -40 C and 233 mV.
xd1p    n1    rwl_q vdd vdd sg13_lv_pmos w=0.30u l=0.45u
xd1n    n1    rwl_q vss vss sg13_lv_nmos w=0.15u l=0.45u
xd2p    n2    n1    vdd vdd sg13_lv_pmos w=0.30u l=0.45u
xd2n    n2    n1    vss vss sg13_lv_nmos w=0.15u l=0.45u
xd3p    n3    n2    vdd vdd sg13_lv_pmos w=0.30u l=0.45u
xd3n    n3    n2    vss vss sg13_lv_nmos w=0.15u l=0.45u
xd4p    rwl_d n3    vdd vdd sg13_lv_pmos w=0.30u l=0.45u
xd4n    rwl_d n3    vss vss sg13_lv_nmos w=0.15u l=0.45u

* enable gate
* rwl_q also enters the gate directly, so SAE falls two stages after rwl
* instead of waiting for the delay line.
xgate   sae_b rwl_d rwl_q rden vdd vss sg13g2_nand3_1

* SAE driver
xdrvp   sae   sae_b vdd vdd sg13_lv_pmos w=3.0u l=0.13u  $ 8 sense amplifiers and wire, about 60 fF
xdrvn   sae   sae_b vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends se_delay
