# HBT headroom at the cold corners

The chain bench prints the DC collector-emitter voltage of every HBT from the operating
point, and the largest VCE during each transient. The values below come from
`signoff run signoff/bermix.toml` on the schematic at commit 341be8c.

## DC operating point

| HBT | ss_cold (2.97 V) | ff_cold (3.63 V) | tt (3.3 V) |
|---|---|---|---|
| lna gain1, gain2 | 0.914 | 1.309 | 1.100 |
| lna cascode1 | 0.941 | 1.267 | 1.116 |
| lna cascode2 | 0.936 | 1.261 | 1.111 |
| lna level (diode) | 0.839 | 0.839 | 0.771 |
| lna reference | 0.914 | 0.888 | 0.850 |
| mixer quad 1 to 4 | 1.103 | 1.009 | 1.031 |
| mixer RF pair | 0.737 | 0.640 | 0.718 |
| mixer bias diodes (four) | 0.829 to 0.874 | 0.829 to 0.861 | 0.759 to 0.808 |
| lo_buffer pair | 1.007 | 0.945 | 0.937 |
| lo_buffer followers | 0.944 | 0.908 | 0.875 |

- The AC-coupled quad with its VBE-tracking base bias holds 1.01 to 1.10 V at both cold
  corners, where a DC-coupled quad would have reached about 1.55 V at ff_cold.
- Every stack that takes the supply's spread does so in its own element: the LNA's local
  rail, the LO tail sink and the mixer's RF sink.
- The RF pair sits at 0.64 V at ff_cold and 0.74 V at ss_cold, under the plan's 0.85 V design
  floor. Its base-collector junction is then about 0.3 V forward. The pair still converts
  (cg_long_db 46.0 at ff_cold), and the next pass on the mixer bias should raise it.

## Largest VCE during the transients

| Corner | long range, -40 dBm | short range, -28 dBm | Device in short range |
|---|---|---|---|
| tt | 1.226 | 1.293 | lna cascode2 |
| ss_hot | 1.203 | 1.244 | mixer quad2 |
| ss_cold | 1.309 | 1.403 | mixer quad2 |
| ff_cold | 1.332 | 1.524 | lna cascode2 |

The short-range run at ff_cold misses the 1.5 V limit by 24 mV on the second LNA cascode,
whose DC VCE there is 1.26 V. The LNA's local rail holds the DC VCE, but the output swing at
-28 dBm adds about 0.26 V. The row stands in signoff/pending.
