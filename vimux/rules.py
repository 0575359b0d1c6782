import math
import tomllib
from pathlib import Path

RULES_PATH = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.toml"

# deck names as in sg13g2_tech_default.json, lengths in um, Act_d, Gat_e and M1_d in um2
RULE_NAMES = (
    "grid",
    "Act_a",
    "Act_b",
    "Act_c",
    "Act_d",
    "Gat_a",
    "Gat_b",
    "Gat_c",
    "Gat_d",
    "Gat_e",
    "Cnt_a",
    "Cnt_b",
    "Cnt_c",
    "Cnt_d",
    "Cnt_e",
    "Cnt_f",
    "Cnt_g1",
    "Cnt_g2",
    "M1_a",
    "M1_b",
    "M1_c",
    "M1_c1",
    "M1_d",
    "M1_e",
    "M1_e_w",
    "M1_e_cr",
    "V1_a",
    "V1_b",
    "V1_c",
    "V1_c1",
    "NW_a",
    "NW_b",
    "NW_c",
    "NW_d",
    "NW_e",
    "NW_f",
    "pSD_a",
    "pSD_b",
    "pSD_c",
    "pSD_c1",
    "pSD_d",
    "pSD_d1",
    "pSD_e",
    "pSD_i",
    "pSD_j",
)


class RuleError(Exception):
    pass


def load_rules(path=RULES_PATH) -> dict[str, float]:
    path = Path(path)
    try:
        text = path.read_bytes().decode()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise RuleError(f"rule table {path} is not UTF-8 text: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from None

    missing = [name for name in RULE_NAMES if name not in table]
    if missing:
        raise RuleError(f"rule table {path} lacks {', '.join(missing)}")
    unknown = sorted(name for name in table if name not in RULE_NAMES)
    if unknown:
        raise RuleError(f"rule table {path} has names that are not in RULE_NAMES: {', '.join(unknown)}")

    rules = {}
    for name in RULE_NAMES:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule table {path}: {name} = {value!r} is not a finite number")
        rules[name] = float(value)
    return rules
