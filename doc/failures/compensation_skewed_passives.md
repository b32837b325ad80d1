# Phase margin and UGF with passives skewed against transistors

## 1 Failure

With poly nulling resistors (res_high_po, 1.0 kohm at tt) the loop bench gave a phase margin of 50.3 deg at VDD - 0.2 V at ss with 1.62 V, -40 C and resistors and capacitors low, and a UGF of 37.8 MHz at VDD - 0.2 V at ff with 1.98 V, 100 C and resistors and capacitors high (loop bench, scratch configuration with the crossing corners, sizes of commit e908a3e).

## 2 Cause

The UGF follows 1/(R Cc), so it is highest with the passives low and lowest with them high. The output pole and the other non-dominant poles follow the transistors instead, and are slowest at ss and cold. A poly nulling resistor follows the poly corner, so with the passives low it is smallest exactly where the UGF is highest and the output pair's 1/gm is largest, and the Miller zero moves up and out of reach. With the passives high at ff hot the zero sits too high to help the UGF.

## 3 Fix

Each nulling resistor is now an LVT device of the output pair's type in triode (XRZP, XRZN), with its gate on the class-AB bias node of its side (ab_p, ab_n). Its gate drive is that of the class-AB device, so its resistance follows 1/gm of a device at the class-AB density over process, temperature and bias current, and not the poly corner. A 5.2 kohm poly resistor in parallel (XRBP, XRBN) holds the zero when the device turns off. The Miller capacitors went from 1.35 pF to 1.29 pF. The table below compares the two versions (loop bench, least of the three common modes, and settle bench).

| corner | poly, PM / UGF | tracking, PM / UGF | settle rise / fall, tracking |
|---|---|---|---|
| tt | 56.7 deg / 51.9 MHz | 60.9 deg / 59.0 MHz | 35.7 / 34.9 ns |
| ss_cold | 64.8 deg / 42.6 MHz | 72.5 deg / 49.4 MHz | 53.0 / 51.3 ns |
| ff_hot | 57.0 deg / 54.8 MHz | 58.9 deg / 59.0 MHz | 27.9 / 26.0 ns |
| ss, 1.62 V, -40 C, passives low | 50.3 deg / 64.5 MHz | 56.2 deg / 72.3 MHz | 31.3 / 28.3 ns |
| ff, 1.98 V, 100 C, passives high | 69.0 deg / 37.8 MHz | 72.6 deg / 42.6 MHz | 42.4 / 44.9 ns |
| ff, 1.98 V, -40 C | 59.3 deg / 72.8 MHz | 60.1 deg / 83.7 MHz | 31.1 / 32.0 ns |
| fs, 1.62 V, -40 C | 56.5 deg / 49.3 MHz | 61.2 deg / 56.0 MHz | 42.7 / 43.5 ns |
| sf, 1.62 V, -40 C | 58.9 deg / 49.8 MHz | 66.3 deg / 58.4 MHz | 48.6 / 39.7 ns |

The poly column is commit e908a3e and the tracking column commit e72fb4d, with tt, ss_cold and ff_hot from signoff/burvane.toml and the other corners from the scratch configuration. The phase margin is at least 56.2 deg and the UGF at least 42.6 MHz at every corner run.

## 4 Trade-off

A larger nulling resistance raises both the least phase margin and the least UGF, but it lowers the zero towards the UGF and lengthens settling at ss_cold, where the margin is smallest. Doubling the poly resistor instead gave 55.7 deg and 41.9 MHz at the two skewed corners but 53.6 ns of settling at ss_cold and a UGF of 115 MHz at ff with 1.98 V and -40 C. The sizes chosen keep settling at ss_cold at 53.0 ns, 12% under the limit.
