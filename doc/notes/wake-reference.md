# Wake-up settling measured against its own end

Seen: the `system` and `startup` benches took the active operating point as the mean of the
output over the last microsecond of the same window in which they timed the settling. An
output that keeps drifting is then always near its reference at the end of the window, so a
slow drift never shows, however far it goes over a receive slot.

Tried first: the awake macro's own DC point as the reference, from an `op` in the `system`
deck with PD held low. At ss_cold that operating point was not found: gmin stepping, source
stepping and the transient operating point all failed, after 21 minutes, and the deck's print
of the output current came out empty. The whole circuit with the sequencer's kit cells at
transistor level has no reliable operating point there, asleep or awake, which is why these
benches start from all nodes at 0 V.

Fix: the settling window now ends 5.5 us after PD falls (6 us in `system`, 8.5 us in
`startup`), and the active point is the mean over a later microsecond of the same run (11.5 to
12.5 us, before the tone, in `system`; 11 to 12 us in `startup`). The post script gives no
settling time where the last half microsecond of the settling window is more than 1 uA from
that active point, so a drift of more than 1 uA in the 6 us between them fails. The gates are
checked from READY to the end of the active point's window. On the records of the local
sign-off run of commit 77f72e8 the two differ by 0.001 to 0.025 uA at the three corners, and
every wake-up figure is unchanged (settling 0.8721, 1.0621 and 0.6874 us in `system` at tt,
ss_cold and ff_hot).

What it does not show: a drift slower than about 0.17 uA per microsecond. A receive slot is
milliseconds long, and only a reference from a much longer run or a DC point that the solver
finds can bound drifts below that.
