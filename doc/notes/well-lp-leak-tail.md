# Well-bias generator: low-power current tail

Symptom: in the wellbias bench at tt, 105 C, the generator drew 21 nA 10 ns after EN fell and
still 7 nA 150 ns later, against 10 nA. It fell slowly, and was far lower cold (3 pA at -40 C).

Cause: with EN low the follower's drain (between the lvt follower and its NMOS enable) floated
near VSS and charged through the follower's subthreshold leakage, so the tie kept feeding the well
for hundreds of nanoseconds. The stack's nodes X and G also drifted up to VDD through 0.7 Mohm.

Fix: three minimum PMOS, gate on EN, park X, G and the follower's drain at VDD in low power. The
figure is now 0.02 to 0.03 nA at 105 C on every corner (wellbias bench, `signoff sim` at tt to fs).
