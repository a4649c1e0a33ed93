import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


def known_kits():
    return sorted(path.stem for path in (ROOT / "kits").glob("*.tcl"))


class Kit:
    """Facts of one kit, read through the same Tcl code as the layout."""

    def __init__(self, name):
        if name not in known_kits():
            raise KitError(f"unknown kit '{name}': known kits are {', '.join(known_kits())}")
        result = subprocess.run(
            ["tclsh", str(ROOT / "gmid" / "facts.tcl"), name],
            capture_output=True, text=True)
        if result.returncode != 0:
            raise KitError(f"kit '{name}': {result.stderr.strip()}")
        self.name = name
        self.values = {}
        self.lists = {}
        for line in result.stdout.splitlines():
            key, value, elements = line.split("\t")
            self.values[key] = value
            self.lists[key] = elements.split("\x1f") if elements else []

    def fact(self, key):
        if key not in self.values:
            raise KitError(f"kit '{self.name}' has no fact '{key}'")
        return self.values[key]

    def fact_list(self, key):
        self.fact(key)
        return self.lists[key]

    def has(self, key):
        return key in self.values

    def rule(self, role):
        return float(self.fact("rule." + role))

    @property
    def vdd(self):
        return float(self.fact("vdd"))

    def model(self, device):
        if device not in ("nmos", "pmos"):
            raise KitError(f"device must be nmos or pmos, got '{device}'")
        return self.fact(device)

    def pdk_path(self, relative):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return pathlib.Path(root) / relative

    def corner_section(self, process):
        """Section name of the model library for process tt, ss or ff."""
        for section in self.fact_list("corners"):
            if section == process or section.endswith("_" + process):
                return section
        raise KitError(f"kit '{self.name}' has no corner '{process}'")

    def model_lines(self, process, full=False):
        """Lines that load the kit's models at one process corner, the whole
        library when FULL, else only the files that the gm/ID sweeps take."""
        library = self.pdk_path(self.fact("models"))
        section = self.corner_section(process)
        if not library.exists():
            raise KitError(f"model library {library} is missing")
        if full or not self.has("sweep_models"):
            return [f".lib {library} {section}"]

        # Take the corner's parameters and the includes under sweep_models.
        keep = self.fact("sweep_models")
        lines, inside = [], False
        for line in library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".lib", section]:
                inside = True
            elif words[:1] == [".endl"] and inside:
                break
            elif inside and words[:1] == [".param"]:
                lines.append(line)
            elif inside and words[:1] == [".include"] and keep in words[1]:
                lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        if not lines:
            raise KitError(f"no section {section} with {keep} files in {library}")
        return lines

    def spiceinit(self):
        root = os.environ.get("PDK_ROOT", "")
        lines = [line.replace("$PDK_ROOT", root) for line in self.fact_list("spiceinit")]
        return lines + ["set num_threads=1"]

    def write_spiceinit(self, folder):
        """The kit's .spiceinit, written into FOLDER, where ngspice runs."""
        path = pathlib.Path(folder) / ".spiceinit"
        path.write_text("\n".join(self.spiceinit()) + "\n")
        return path

    def deck_header(self, process, temperature, *, full, options=("reltol=1e-4",)):
        """Lines that follow a deck's title: the models at one process
        corner as model_lines gives them, the temperature in C and the
        simulator OPTIONS on one line, none when OPTIONS is empty."""
        lines = self.model_lines(process, full) + [f".temp {temperature}"]
        if options:
            lines.append(".options " + " ".join(options))
        return lines
