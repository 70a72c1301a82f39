# THD counted to the fifth harmonic

Seen: the THD bench reported -41.1 dB at tt and -38.8 dB at ss_cold, from harmonics 2 to 5.
The same records give -39.3 and -36.5 dB with every harmonic to the fifteenth, since the
crossover distortion of CCII2's class AB output is a narrow kink whose odd harmonics fall off
slowly (HD7 -45.5 dB, HD9 -47.2 dB, HD11 -50.3 dB at tt). The output peak also was not the
specification's: 296 uA at tt and 294 uA at ff_hot, because the input tone was fixed at
18.75 uA whatever the gain at 1 MHz.

Fix: the spectrum routine counts harmonics 2 to 15. It needs a whole number of periods, at
least eight of the record's own steps per period of the fifteenth harmonic (the deck's 2 ns
step gives 33), and a record that repeats itself over the window to 0.2 % of the fundamental.
The THD deck runs 3 us of the tone first, takes the fundamental over its second period and
scales the amplitude so that the output peak is 300 uA, then makes the records. The post
script gives no THD when the fundamental is more than 2 % from 300 uA.

| Corner | THD, to the 5th, 18.75 uA in | THD, to the 15th, 300 uA out | With 10 uA of mixer DC, before and after |
|---|---|---|---|
| tt | -41.06 dB (296.2 uA) | -39.20 dB (299.7 uA) | -44.06, -43.61 dB |
| ss_cold | -38.84 dB (297.8 uA) | -36.53 dB (299.7 uA) | -43.85, -43.53 dB |
| ff_hot | -40.76 dB (293.9 uA) | -39.86 dB (299.7 uA) | -44.85, -44.33 dB |

With the whole count the THD row is missed at every corner, not at ss_cold alone.

With the repaired holding elements the 7 us record failed its own check at ss_cold: the window
drifted by 0.30% of the fundamental, since each gate takes a step through its battery when the
tone starts and recovers it over tens of microseconds. The record is now the tone's last 4 us
after 100 us. In the sign-off run of commit 62df7ca THD is then -43.8 (tt), -42.6 (ss_cold) and
-43.5 dB (ff_hot) over harmonics 2 to 15, and the row is met.

Later the two records of 101 us and the separate long-tone bench (330 us at 5 ns steps) were
more than CI could run: the thd run at ss_cold passed its 30-minute time-out in the sign-off run
of bd9e8d6. The thd bench now runs one record for the THD and long-tone rows: a fixed 19 uA
input (the loop's gain at 1 MHz made up, the fundamental measured in the record and within 0.6 %
of 300 uA at every corner), 110 whole periods of tone from 30 us and 100 us of quiet after it, at
steps of at most 5 ns, and a 32 us record with 10 uA of mixer DC whose THD at the tone's 30th us
was within 0.02 dB of that at its 110th in a longer run at each corner. THD at 5 ns against 2 ns
steps differs by 0.04 to 0.06 dB (5 ns reading higher), each harmonic to the 15th within 0.5 dB
(`signoff sim signoff/volant.toml thd --corner C --samples 0`, then the run folder's deck at
2 ns with ngspice). Each record must also show its THD settled: the last 4 periods within
0.03 dB of the 4 before.
