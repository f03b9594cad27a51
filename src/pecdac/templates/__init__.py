"""Jinja2 templates of decks, netlists and Magic Tcl."""

from pathlib import Path

import jinja2

FOLDER = Path(__file__).parent
_ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(FOLDER)), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    return _ENVIRONMENT.get_template(name).render(**values)
