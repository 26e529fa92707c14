"""Training over the channel family: per-member results and the family's figures."""

import re
from dataclasses import dataclass

MEMBERS = ("02db", "05db", "08db", "11db", "14db", "17db")
MARGIN_LIMIT_DB = 14.0
OVEREQUALISED = -0.15


class FamilyError(ValueError):
    pass


@dataclass
class Member:
    name: str
    trained: bool
    code: int
    tap: int
    level: int
    h0: float
    h1: float
    trained_h0: float
    trained_h1: float
    margin_ui: float
    train_us: float
    budget_code: int
    gain_low: int = 0

    @property
    def loss_db(self):
        return member_loss(self.name)

    @property
    def post_ratio(self):
        """Trained h1 over trained h0: the tap over the level, both in volts at the summer output."""
        return self.trained_h1 / self.trained_h0 if self.trained_h0 > 0 else float("-inf")

    @property
    def linear_ratio(self):
        """h1 over h0 of the model's linear pulse at the trained code."""
        return self.h1 / self.h0 if self.h0 != 0 else float("-inf")


def member_loss(name):
    """Loss at 800 MHz in dB from a member's name (02db is 2 dB)."""
    match = re.fullmatch(r"(\d+)db", name)
    if match is None:
        raise FamilyError(f"'{name}' is not a member name such as 02db")
    return float(match.group(1))


def in_order(members):
    """Members by rising loss; every member of the family exactly once."""
    names = sorted(member.name for member in members)
    if names != sorted(MEMBERS):
        raise FamilyError(f"members {', '.join(names)} given, {', '.join(MEMBERS)} needed")
    return sorted(members, key=lambda member: member.loss_db)


def code_falls(codes):
    """Times the code falls from one member to the next longer one."""
    codes = list(codes)
    return sum(1 for shorter, longer in zip(codes, codes[1:]) if longer < shorter)


def figures(members):
    """The family's figures from every member; an untrained member has no code, tap or margin."""
    members = in_order(members)
    trained = [member for member in members if member.trained]
    codes = [member.code for member in trained]
    margins = [member.margin_ui if member.trained else 0.0
               for member in members if member.loss_db <= MARGIN_LIMIT_DB]
    result = {
        "family_untrained": len(members) - len(trained),
        "family_code_falls": code_falls(codes),
        "family_code_span": len(set(codes)),
        "family_margin_ui": float(min(margins)),
        "family_overequalised": sum(1 for member in trained if member.post_ratio < OVEREQUALISED),
        "family_budget_differs": sum(1 for member in trained if member.code != member.budget_code),
        "family_low_gain": sum(1 for member in trained if member.gain_low),
    }
    for member in members:
        prefix = f"member_{member.name}_"
        result.update({
            f"{prefix}trained": int(member.trained),
            f"{prefix}code": member.code,
            f"{prefix}gain_low": member.gain_low,
            f"{prefix}tap": member.tap,
            f"{prefix}level": member.level,
            f"{prefix}h1_over_h0": member.post_ratio,
            f"{prefix}linear_h1_over_h0": member.linear_ratio,
            f"{prefix}margin_ui": member.margin_ui if member.trained else 0.0,
            f"{prefix}train_us": member.train_us,
            f"{prefix}budget_code": member.budget_code,
        })
    return result


def table(members, corner):
    """The family as a text table for the bench's log."""
    lines = [f"training over the family at {corner}, model",
             "member  trained  code  gain  budget  tap  level  h1/h0   linear  margin_ui  train_us"]
    for member in in_order(members):
        margin = f"{member.margin_ui:9.3f}" if member.trained else "        -"
        gain = "low" if member.gain_low else "high"
        lines.append(f"{member.name:>6}  {int(member.trained):7d}  {member.code:4d}  {gain:>4}  "
                     f"{member.budget_code:6d}  {member.tap:3d}  {member.level:5d}  "
                     f"{member.post_ratio:6.3f}  {member.linear_ratio:6.3f}  {margin}  "
                     f"{member.train_us:8.1f}")
    return "\n".join(lines)

