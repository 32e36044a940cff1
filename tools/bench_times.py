import pathlib
import re
import sys

FIELDS = ("wall_minutes", "cpu_minutes")


def bench_times(folder):
    rows = []
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/command.log")):
        text = log.read_text(errors="replace")
        values = {}
        for field in FIELDS:
            found = re.findall(rf"^{field} = ([0-9.eE+-]+)\s*$", text, re.M)
            values[field] = found[-1] if found else "not recorded"
        rows.append((log.parts[-3], log.parts[-2], values["wall_minutes"], values["cpu_minutes"]))
    return rows


def main(folder):
    rows = bench_times(folder)
    if not rows:
        print(f"bench_times: no command bench logs under {folder}", file=sys.stderr)
        return 1
    print("bench corner wall_minutes cpu_minutes")
    for row in rows:
        print(" ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
