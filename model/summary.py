#!/usr/bin/env python3
# Figures and fitted parameters of one model run

import json
import sys
from pathlib import Path


def lines(record):
    """Text lines for the figures, the noise parts and every fitted parameter of a model.json."""
    out = [f"model at {record['corner']}, gain {record['gain']}, OTA from the C-only extraction of its drawn core"]
    figures = record["figures"]
    out += [f"  agreement_mv  {figures['agreement_mv']:.4f}  (model against the whole circuit)",
            f"  sfdr_db       {figures['sfdr_db']:.2f}",
            f"  noise_uv      {figures['noise_uv']:.2f}  (estimate)",
            "  noise by gain " + ", ".join(f"{figures[f'noise_gain{gain}_uv']:.1f} uV at {gain}" for gain in (1, 2, 4))
            + "  (estimate)"]
    noise = record["noise_uv"]
    out.append(f"  noise parts   sampled kT/C {noise['sampled_ktc']:.1f} uV, OTA and switches in hold "
               f"{noise['ota_in_hold']:.1f} uV")
    out.append("fitted parameters")
    for name, entry in record["parameters"].items():
        value = entry["value"]
        if isinstance(value, list):
            text = ", ".join(f"{term:.4g}" for term in value)
        else:
            text = f"{value:.6g}"
        out.append(f"  {name:26s} {text}  [{entry['unit']}]")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: summary.py MODEL_JSON", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        record = json.loads(path.read_text())
        text = lines(record)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"summary: {path}: unreadable ({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
