* butterworth-van dyke form: K. S. Van Dyke, "The Piezo-Electric Resonator and Its
* Equivalent Network", and International Electrotechnical Vocabulary, Part 561,
* Figure 2, "Equivalent circuit of a piezoelectric vibrator (one-port resonator)"

.subckt okt_bvd a b
+ fs=79.2e6 c0=10p cm=3.16p rm=280

* clamped capacitance
c0 a b {c0}

* motional arm, cm from keff 0.49; rm gives 50% pulse-echo -6 dB bandwidth into 50 ohm
rm a nm1 {rm}
lm nm1 nm2 {1/((2*3.14159265*fs)^2*cm)}
cm nm2 b {cm}

.ends okt_bvd
