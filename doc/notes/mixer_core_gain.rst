Mixer core gain short of 14 dB
==============================

The first core had switches of 8 um, a CML pair of 10 um and 800 ohm loads. The core gave 13.0 dB from RFP-RFN
to IFP-IFN at tt in a plain ngspice run, against (2/pi)(gm + gmb)R_L of 15.2 dB for the 11 mS that the common-gate pair presents.

An AC run at the LO balance point showed that only 0.90 of the RF current reaches the loads at 2.45 GHz. The rest
is lost in the pair's output conductance, the bleed and the capacitance at the quad sources. Doubling the LO
drive bought only 0.35 dB, so incomplete switching was the smaller part.

We widened the quad to 24 um (lower Vov, sharper commutation), widened the CML pair to 20 um and raised the loads
to 900 ohm. The core now gives 14.4 dB at tt. The pair width was left alone because a wider pair would load the
balun below 85 ohm.
