import os
import re
from pathlib import Path

LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# File name parts of each level in the kit's continuous/ and rescap/ folders
PARAMETER_LEVELS = {"typ": "nom", "low": "low", "high": "high"}
RESCAP_LEVELS = {"typ": "typical", "low": "low", "high": "high"}

PARAMETER_FILE = re.compile(r"^parameters_(res|cap)_(nom|low|high)\.spice$")
RESCAP_FILE = re.compile(r"^res_(typical|low|high)__cap_(typical|low|high)(__lin)?\.spice$")


class ModelError(RuntimeError):
    pass


def kit_root():
    """The folder named by PDK_ROOT, as an absolute path; an unset or empty PDK_ROOT is an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    return Path(root).absolute()


def library_path():
    path = kit_root() / LIBRARY
    if not path.is_file():
        raise ModelError(f"{path}: no such model library")
    return path


def model_lines(corner, mismatch=False):
    library = library_path()
    section = corner.process + ("_mm" if mismatch else "")
    lines = _section(library, section, ())
    return _set_rescap(lines, corner, f"{library} section {section}")


def _section(path, name, stack):
    key = (str(path), name.lower())
    if key in stack:
        raise ModelError(f"{path}: section {name} includes itself")
    stack = stack + (key,)

    found = False
    inside = False
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        words = text.split()
        directive = words[0].lower() if words else ""

        # Section bounds
        if not inside:
            if directive == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
                if found:
                    raise ModelError(f"{path}:{number}: section {name} defined twice")
                found = inside = True
            continue
        if directive == ".endl":
            inside = False
            continue

        # Section body
        if not text or text.startswith("*"):
            continue
        if directive in (".include", ".inc"):
            lines.append(f'.include "{_resolve(path, text.split(None, 1)[1], number)}"')
        elif directive == ".lib" and len(words) == 3:
            lines.extend(_section(_resolve(path, words[1], number), words[2], stack))
        elif directive == ".lib":
            raise ModelError(f"{path}:{number}: unexpected line in section {name}: {text}")
        else:
            lines.append(text)

    if not found:
        raise ModelError(f"{path}: no section {name}")
    if inside:
        raise ModelError(f"{path}: section {name} has no .endl")
    return lines


def _resolve(path, argument, number):
    target = Path(argument.strip().strip("\"'"))
    if not target.is_absolute():
        target = path.parent / target
    if not target.is_file():
        raise ModelError(f"{path}:{number}: included file {target} does not exist")
    return target.resolve()


def _set_rescap(lines, corner, where):
    parameter_names = {
        "res": f"parameters_res_{PARAMETER_LEVELS[corner.res]}.spice",
        "cap": f"parameters_cap_{PARAMETER_LEVELS[corner.cap]}.spice",
    }
    rescap_name = f"res_{RESCAP_LEVELS[corner.res]}__cap_{RESCAP_LEVELS[corner.cap]}"
    replaced = {"res": 0, "cap": 0, "rescap": 0, "rescap_lin": 0}

    result = []
    for line in lines:
        if not line.startswith(".include "):
            result.append(line)
            continue
        path = Path(line.split(None, 1)[1].strip('"'))

        # Process parameters and discrete models
        parameter = PARAMETER_FILE.match(path.name)
        rescap = RESCAP_FILE.match(path.name)
        if parameter:
            kind = parameter.group(1)
            path = path.with_name(parameter_names[kind])
            replaced[kind] += 1
        elif rescap:
            suffix = rescap.group(3) or ""
            path = path.with_name(rescap_name + suffix + ".spice")
            replaced["rescap_lin" if suffix else "rescap"] += 1

        if not path.is_file():
            raise ModelError(f"{where}: corner {corner.name} needs {path}, which does not exist")
        result.append(f'.include "{path}"')

    # Each of the four files must be set exactly once, or the corner is not what it claims.
    for kind, count in replaced.items():
        if count != 1:
            raise ModelError(f"{where}: expected one {kind} include to set for corner {corner.name}, found {count}")
    return result
