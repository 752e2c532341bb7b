| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, I/Q mixer drawn and extracted, nominal | at least 40 | 69.9 | dB | ss_cold | 69.9 | 72.8 | met |
