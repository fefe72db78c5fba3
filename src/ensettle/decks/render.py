"""Render a deck template. A missing key and an unused key are both errors: a value that never
reaches the deck (OpenRAM's lost slew axis) is as wrong as one the deck asks for and lacks."""
from __future__ import annotations

import string
from importlib import resources


class DeckError(ValueError):
    pass


def template_text(name: str) -> str:
    try:
        return resources.files(__package__).joinpath(name).read_text()
    except FileNotFoundError as exc:
        raise DeckError(f"no deck template {name!r}") from exc


def render_text(text: str, values: dict[str, object], name: str = "<text>") -> str:
    tpl = string.Template(text)
    if not tpl.is_valid():
        raise DeckError(f"{name}: template has an invalid placeholder")
    wanted = set(tpl.get_identifiers())
    given = set(values)
    missing = sorted(wanted - given)
    unused = sorted(given - wanted)
    if missing:
        raise DeckError(f"{name}: no value for {missing}")
    if unused:
        raise DeckError(f"{name}: values never used by the template: {unused}")
    return tpl.substitute({k: str(v) for k, v in values.items()})


def render(name: str, **values: object) -> str:
    return render_text(template_text(name), values, name)
