# vact stayed up through 100 us of standby

## What we saw
The pattern bench printed vact just before its second wake-up, after 100 us of standby. vact was still at 0.58 V at ss 0 C and 0.38 V at tt, so the bench did not exercise a wake-up from a discharged vact. In the field a standby lasts far longer than any bench.

## Cause
Only leakage discharged vact once the header turned off, and at 0 C the lvt gates on vact leak little against a 1.8 pF reservoir.

## Fix
An nfet_01v8 of 0.42 x 0.5 um, gated by sleep, drains vact in standby. Every wake-up now starts from 0 V, so the wake time no longer depends on how long the macro slept. The header's leakage at ff 70 C is unchanged, because vact was already near 0 V there.
