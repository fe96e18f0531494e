# swpecl datasheets

One page per cell, read from the committed Liberty.

| cell | description | area (µm²) |
|---|---|---|
| [INV_X1](INV_X1.md) | Inverter | 9.6768 |
| [INV_X2](INV_X2.md) | Inverter | 12.096 |
| [INV_X4](INV_X4.md) | Inverter | 19.3536 |
| [BUF_X2](BUF_X2.md) | Buffer | 21.7728 |
| [BUF_X4](BUF_X4.md) | Buffer | 29.0304 |
| [TIEHI](TIEHI.md) | Tie-high | 14.5152 |
| [TIELO](TIELO.md) | Tie-low | 14.5152 |
| [TAP](TAP.md) | Well tap: ties the rows' VPB to VDD and VNB to VSS | 4.8384 |
| [DECAP](DECAP.md) | Decoupling capacitor, cross-coupled so no gate sits on a rail | 19.3536 |
| [FILL1](FILL1.md) | Filler, 1 site, tie rings only | 2.4192 |
| [FILL2](FILL2.md) | Filler, 2 sites, tie rings only | 4.8384 |
| [FILL4](FILL4.md) | Filler, 4 sites, tie rings only | 9.6768 |
| [FILL8](FILL8.md) | Filler, 8 sites, tie rings only | 19.3536 |

---

Made by `make datasheets` (`python -m swpecl.char.datasheet`); every figure is read from the committed Liberty (`lib/liberty/`). Do not edit; rerun after `make char`.
