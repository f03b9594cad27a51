"""Jinja2 templates of decks, netlists and Magic Tcl."""

from functools import lru_cache
from pathlib import Path

import jinja2

FOLDER = Path(__file__).parent


@lru_cache(maxsize=None)
def environment(folder=FOLDER):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    return environment().get_template(name).render(**values)
