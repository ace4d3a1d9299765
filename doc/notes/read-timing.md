# Read timing at the slow corner

The first whole-macro runs missed the access-time row at ss, 1.08 V, 125 C:
`signoff sim signoff/louram.toml access --corner ss` gave 3.55 ns at -40 C and
4.99 ns at 125 C against the 4.0 ns limit.

Probing the 125 C run showed where the time went, measured from CLK at 50 %:

| Event | Time |
|---|---|
| PCHB and WLEN high | 0.6 ns |
| wordline at the far end | 0.8 ns |
| 120 mV between DL and DLB | 1.05 ns |
| SAE (eight long-channel inverters) | 1.8 ns, with 0.8 V of split |
| SO at 50 % | 4.2 ns |
| Q at 50 % | 4.6 ns |

The inverter chain slows more with temperature than the cell does, and the amplifier
of that time needed 1.4 to 2.4 ns. We cut the chain to six inverters and rebuilt the
amplifier (see the sense amplifier note). QLE now waits four inverters after SAE,
because SO idles low and an early QLE would pulse Q low on a 1 read after a 1.

After the change, `signoff sim signoff/louram.toml access --corner ss` gives 1.98 ns
at -40 C and 2.28 ns at 125 C, and the sense bench without mismatch reads a split at
SAE of 235 mV at ss, 298 mV at sf, 551 mV at tt, 623 mV at fs and 920 mV at ff.

The supply current at tt rose from 137 uA to 219 uA with the new amplifier's tails
(`signoff sim signoff/louram.toml power --corner tt`), inside the 250 uA limit.
