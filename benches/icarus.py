import os
import re
import shutil
import subprocess


def library_version():
    # d_cosim's ivlng loads the libvvp.so that sits beside it in ngspice's own lib folder
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SystemExit("ngspice is not on the PATH")
    prefix = os.path.dirname(os.path.dirname(os.path.realpath(ngspice)))
    library = os.path.join(prefix, "lib", "ngspice", "libvvp.so")
    try:
        with open(library, "rb") as handle:
            found = re.search(rb"(\d+\.\d+) \(stable\)", handle.read())
    except OSError:
        raise SystemExit(f"no {library}, so ngspice cannot co-simulate with Icarus") from None
    if found is None:
        raise SystemExit(f"{library} names no Icarus version")
    return found.group(1).decode()


def compiler(version):
    seen = []
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        candidate = os.path.join(folder, "iverilog")
        if not os.access(candidate, os.X_OK) or os.path.realpath(candidate) in seen:
            continue
        seen.append(os.path.realpath(candidate))
        result = subprocess.run([candidate, "-V"], capture_output=True, text=True)
        if re.search(rf"version {re.escape(version)}\b", result.stdout + result.stderr):
            return candidate
    raise SystemExit(f"no iverilog of version {version} on the PATH, which ngspice's co-simulation needs")


if __name__ == "__main__":
    print(compiler(library_version()))
