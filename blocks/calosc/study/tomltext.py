import json
import re


class TomlError(ValueError):
    pass


def toml_key(key: str) -> str:
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TomlError(f"{value!r} has no TOML form here")


def table(header: str, entries: dict) -> list[str]:
    return [header, *(f"{toml_key(key)} = {toml_value(value)}" for key, value in entries.items()), ""]
