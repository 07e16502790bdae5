.subckt celtam_inbias P N GATEP GATEN BIAS VSS
* TERMINATION
XRTP P VSS VSS rppd w=10u l=1.66u b=0 $ 50 ohm, 10u wide to keep the contact share small
XRTN N VSS VSS rppd w=10u l=1.66u b=0 $ 50 ohm, 10u wide to keep the contact share small
* COUPLING CAPACITORS
* The bottom plate (MINUS) goes on the pin, where the 50 ohm port swamps its substrate capacitance.
XCP GATEP P cap_cmim w=74u l=74u $ 8.2 pF, y loss 0.17 dB at 4.25 GHz at fast_hot against the follower gates
XCN GATEN N cap_cmim w=74u l=74u $ 8.2 pF, y loss 0.17 dB at 4.25 GHz at fast_hot against the follower gates
* BIAS RESISTORS
XRBP GATEP BIAS VSS rppd w=0.5u l=10u b=0 $ 5.3 kohm, corner 3.0 to 4.5 MHz, noise negligible at 4 GHz
XRBN GATEN BIAS VSS rppd w=0.5u l=10u b=0 $ 5.3 kohm, corner 3.0 to 4.5 MHz, noise negligible at 4 GHz
.ends celtam_inbias
