import re

import pytest

from fringetank.tech import sky130


def magic_statements():
    text = sky130.magic_tech_file().read_text()
    section = text[text.index("\ndrc\n"):]
    section = section[:section.index("\nend\n")]
    return [" ".join(chunk.split()) for chunk in section.replace("\\\n", " ").split("\n")]


def klayout_messages():
    text = sky130.klayout_deck().read_text()
    return dict(re.findall(r'\.output\("([^"]+)",\s*"([^"]+)"\)', text))


def test_every_rule_names_a_source():
    assert all(rule.magic or rule.klayout for rule in sky130.RULES.values())


@pytest.mark.parametrize("key", sorted(k for k, r in sky130.RULES.items() if r.magic))
def test_rule_matches_magic_tech_file(key):
    rule = sky130.RULES[key]
    wanted = {str(round(rule.value_um * 1000)), str(round(rule.value_um * 1_000_000)), f"{rule.value_um}um"}
    found = [line for line in magic_statements() if f"({rule.magic}" in line or f" {rule.magic})" in line]
    assert found, f"{rule.magic} is not in the Magic tech file"
    assert any(wanted & set(re.split(r"[\s,]+", line)) or f"{rule.value_um}um" in line for line in found), \
        f"{key}: no {rule.magic} statement gives {rule.value_um} um"


@pytest.mark.parametrize("key", sorted(k for k, r in sky130.RULES.items() if r.klayout))
def test_rule_matches_klayout_deck(key):
    rule = sky130.RULES[key]
    messages = klayout_messages()
    assert rule.klayout in messages, f"{rule.klayout} is not in the KLayout deck"
    values = [float(v) for v in re.findall(r"([0-9.]+)\s*um", messages[rule.klayout])]
    assert rule.value_um in values, f"{key}: {messages[rule.klayout]}"
