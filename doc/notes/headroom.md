# HBT headroom at the cold corners

The chain bench prints the DC collector-emitter voltage of every HBT from the operating
point, and the largest VCE during each transient. The values below come from the
`signoff run signoff/bermix.toml` that .ci/run made on a clean clone of commit d2ae7f4
(schematic).

## DC operating point

| HBT | ss_cold (2.97 V) | ff_cold (3.63 V) | tt (3.3 V) |
|---|---|---|---|
| lna gain1 | 0.896 | 1.325 | 1.074 |
| lna cascode1 | 0.865 | 1.204 | 1.017 |
| lna gain2 | 0.900 | 1.326 | 1.078 |
| lna cascode2 | 0.858 | 1.198 | 1.010 |
| lna level (diode) | 0.856 | 0.854 | 0.793 |
| lna reference | 0.917 | 0.882 | 0.852 |
| mixer quad 1 to 4 | 1.103 | 1.009 | 1.031 |
| mixer RF pair | 0.737 | 0.640 | 0.718 |
| mixer bias diodes (four) | 0.836 to 0.874 | 0.829 to 0.861 | 0.759 to 0.808 |
| lo_buffer pair | 1.007 | 0.945 | 0.937 |
| lo_buffer followers | 0.944 | 0.908 | 0.875 |

- The AC-coupled quad with its VBE-tracking base bias holds 1.01 to 1.10 V at both cold
  corners, where a DC-coupled quad would have reached about 1.55 V at ff_cold.
- Every stack that takes the supply's spread does so in its own element: the LNA's local
  rail, the LO tail sink and the mixer's RF sink.
- The LNA keeps the plan's 0.85 V floor at ss_cold by 8 mV (cascode2, 0.858 V).
- The RF pair sits at 0.64 V at ff_cold and 0.74 V at ss_cold, under the plan's 0.85 V design
  floor. Its base-collector junction is then about 0.3 V forward. The pair still converts
  (cg_long_db 45.4 at ff_cold), and the next pass on the mixer bias should raise it.

## Largest VCE during the transients

| Corner | long range, -40 dBm | short range, -28 dBm | Device in short range |
|---|---|---|---|
| tt | 1.226 | 1.302 | mixer quad2 |
| ss_hot | 1.203 | 1.274 | mixer quad2 |
| ss_cold | 1.309 | 1.425 | mixer quad2 |
| ff_cold | 1.340 | 1.443 | lna cascode2 |

The first whole run (commit 341be8c) gave 1.524 V at ff_cold on the second LNA cascode,
whose DC VCE was then 1.26 V. The LNA's second pass (doc/notes/lna_and_sweep.md) lowered
it to 1.443 V, which is still above the plan's 1.35 V design target with the signal on.
