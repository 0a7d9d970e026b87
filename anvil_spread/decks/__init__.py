"""SPICE deck templates"""

from pathlib import Path

import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(name, **values):
    return ENVIRONMENT.get_template(name).render(**values)
