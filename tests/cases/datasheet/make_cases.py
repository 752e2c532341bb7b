"""Writes the synthetic model files of the datasheet's cases (tests/cases/datasheet/):
the run folders that the model benches leave, in the interface that
ramix/datasheet.py reads, from made-up smooth curves (not ramix's figures).

    python tests/cases/datasheet/make_cases.py

model/CORNER/model_sweep.csv    prf_dbm,gain_db,current_ratio,if_cm_v
model/CORNER/model_twotone.csv  prf_dbm,fund_dbv,im3_dbv
model_p1db/tt/p1db_compare.csv  prf_dbm,gain_model_db,gain_tr_db,ratio_model,ratio_tr
bad/*.csv                       one fault each, for the reader's error cases
"""
import math
from pathlib import Path

HERE = Path(__file__).parent
# corner: (small-signal gain dB, compression knee dBm, IIP3 dBm)
CORNERS = {"tt": (20.0, -12.0, -4.0), "ss_cold": (19.2, -14.0, -5.0),
           "ss_hot": (18.3, -13.0, -4.5), "ff_cold": (19.6, -11.5, -3.5)}


def gain(p, g0, knee):
    """Expands by up to 0.5 dB, then compresses past the knee."""
    return g0 + 0.5 / (1 + math.exp(-(p + 18) / 2)) - 10 * math.log10(1 + 10 ** ((p - knee) / 4))


def ratio(p):
    return 1 + 1.2 * 10 ** ((p + 15) / 10)


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(",".join(header) + "\n" + "".join(",".join(f"{v:.4f}" for v in r) + "\n" for r in rows))


def main():
    levels = [-40, -30, -25, -21, -19, -17, -15, -13, -11, -9, -7]
    for c, (g0, knee, iip3) in CORNERS.items():
        write(HERE / f"model/{c}/model_sweep.csv", ("prf_dbm", "gain_db", "current_ratio", "if_cm_v"),
              [(p, gain(p, g0, knee), ratio(p), 1.6 - 0.12 * (ratio(p) - 1)) for p in levels])
        write(HERE / f"model/{c}/model_twotone.csv", ("prf_dbm", "fund_dbv", "im3_dbv"),
              [(p, p + g0 - 30, 3 * p - 2 * iip3 + g0 - 30) for p in range(-40, -17, 2)])
    g0, knee, _ = CORNERS["tt"]
    write(HERE / "model_p1db/tt/p1db_compare.csv",
          ("prf_dbm", "gain_model_db", "gain_tr_db", "ratio_model", "ratio_tr"),
          [(p, gain(p, g0, knee), gain(p, g0 - 0.2, knee + 0.4), ratio(p), 0.97 * ratio(p)) for p in levels])
    bad = HERE / "bad"
    bad.mkdir(exist_ok=True)
    (bad / "header.csv").write_text("prf_dbm,gain_db,ratio,if_cm_v\n-40,20,1,1.6\n-30,20,1,1.6\n-20,20,1.1,1.6\n")
    (bad / "nan.csv").write_text("prf_dbm,gain_db,current_ratio,if_cm_v\n-40,20,1,1.6\n-30,nan,1,1.6\n-20,20,1.1,1.6\n")
    (bad / "order.csv").write_text("prf_dbm,gain_db,current_ratio,if_cm_v\n-40,20,1,1.6\n-20,20,1,1.6\n-30,20,1.1,1.6\n")
    (bad / "short.csv").write_text("prf_dbm,gain_db,current_ratio,if_cm_v\n-40,20,1,1.6\n-20,20,1.1\n-10,19,2,1.5\n")


if __name__ == "__main__":
    main()
