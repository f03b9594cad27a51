from functools import lru_cache
from pathlib import Path

import jinja2

FOLDER = Path(__file__).parent / "templates"


@lru_cache(maxsize=None)
def environment(folder):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(folder, name, **values):
    """A template of folder, the templates folder of the module that renders it."""
    return environment(Path(folder)).get_template(name).render(**values)
