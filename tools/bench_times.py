import pathlib
import re
import sys
import tomllib

FIELDS = ("wall_minutes", "cpu_minutes")


def command_benches(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return [bench["name"] for bench in data.get("bench", []) if "command" in bench]


def bench_times(folder, names):
    """One row a command bench run: bench, corner (or corner and sample), wall and CPU minutes."""
    rows = []
    for name in names:
        logs = sorted(pathlib.Path(folder).glob(f"spec/{name}/*/command.log"))
        if not logs:
            rows.append((name, "-", "no log", "no log"))
        for log in logs:
            text = log.read_text(errors="replace")
            values = {}
            for field in FIELDS:
                found = re.findall(rf"^{field} = ([0-9.eE+-]+)\s*$", text, re.M)
                values[field] = found[-1] if found else "not recorded"
            rows.append((name, log.parts[-2], values["wall_minutes"], values["cpu_minutes"]))
    return rows


def main(config, folder):
    names = command_benches(config)
    if not names:
        print(f"bench_times: {config} has no command bench, so no bench times to print")
        return 0
    rows = bench_times(folder, names)
    print("bench corner wall_minutes cpu_minutes")
    for row in rows:
        print(" ".join(row))
    missing = [row for row in rows if row[2] == "no log"]
    for row in missing:
        print(f"bench_times: command bench {row[0]} has no log under {folder}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
