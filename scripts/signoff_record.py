#!/usr/bin/env python3
# ----------------------------------------------------------------------
# signoff_record.py   sign-off runs written into the datasheet record
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import record  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet record of a whole-filter and an integrator sign-off run.")
    parser.add_argument("bakquad", nargs="?", default="build/signoff/bakquad")
    parser.add_argument("integrator", nargs="?", default="build/signoff/integrator")
    parser.add_argument("--out", default="doc/datasheet/signoff_record.json")
    parser.add_argument("--offset-sources", nargs="*", default=[],
                        help="signoff sim folders of the model bench at other source impedances")
    args = parser.parse_args(argv)

    try:
        result = record.build_record({"bakquad": args.bakquad, "integrator": args.integrator},
                                     offset_sources=args.offset_sources)
    except (record.RecordError, OSError) as error:
        print(f"signoff_record: {error}", file=sys.stderr)
        return 1

    record.write_record(result, args.out)
    for name, configuration in result["configurations"].items():
        differ = configuration.get("inputs_at_commit", {}).get("differ")
        if differ:
            print(f"signoff_record: {name}: inputs differ from commit {configuration['commit'][:7]}: "
                  f"{', '.join(differ)}", file=sys.stderr)
    print(f"signoff_record: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
