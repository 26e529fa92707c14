import pytest

from makeflat import family
from makeflat.family import Member


def member(name, code, trained=True, margin=0.4, h0=0.4, h1=0.01, budget=None, gain_low=0):
    return Member(name=name, trained=trained, code=code, tap=-3, level=60, h0=0.5, h1=-0.1,
                  trained_h0=h0, trained_h1=h1, margin_ui=margin, train_us=450.0,
                  budget_code=code if budget is None else budget, gain_low=gain_low)


def members(codes, **changes):
    result = [member(name, code) for name, code in zip(family.MEMBERS, codes)]
    for name, fields in changes.items():
        index = family.MEMBERS.index(name)
        result[index] = member(name, result[index].code, **fields)
    return result


def test_member_loss():
    assert family.member_loss("02db") == 2.0
    assert family.member_loss("17db") == 17.0
    with pytest.raises(family.FamilyError):
        family.member_loss("chan_02db")


def test_code_falls_known_answer():
    assert family.code_falls([1, 2, 2, 5, 7, 7]) == 0
    assert family.code_falls([1, 3, 2, 7, 6, 7]) == 2
    assert family.code_falls([7, 6, 5, 4, 3, 2]) == 5
    assert family.code_falls([]) == 0


def test_figures_of_a_rising_family():
    result = family.figures(members([0, 2, 3, 5, 7, 7]))
    assert result["family_untrained"] == 0
    assert result["family_code_falls"] == 0
    assert result["family_code_span"] == 5
    assert result["family_overequalised"] == 0
    assert result["member_05db_code"] == 2


def test_order_of_the_members_given_does_not_matter():
    forward = members([0, 2, 3, 5, 4, 7])
    assert family.figures(forward)["family_code_falls"] == 1
    assert family.figures(list(reversed(forward)))["family_code_falls"] == 1


def test_margin_is_the_smallest_up_to_14_db_in_either_order():
    given = members([0, 2, 3, 5, 7, 7])
    given[1] = member("05db", 2, margin=0.21)
    given[5] = member("17db", 7, margin=0.05)
    assert family.figures(given)["family_margin_ui"] == pytest.approx(0.21)
    assert family.figures(list(reversed(given)))["family_margin_ui"] == pytest.approx(0.21)


def test_untrained_member_counts_and_has_no_margin():
    given = members([0, 2, 3, 5, 7, 7], **{"08db": {"trained": False, "margin": 0.5}})
    result = family.figures(given)
    assert result["family_untrained"] == 1
    assert result["family_margin_ui"] == 0.0
    assert result["family_code_span"] == 4


def test_overequalised_member_by_its_sign():
    over = members([0, 2, 3, 5, 7, 7], **{"02db": {"h0": 0.5, "h1": -0.1}})
    assert family.figures(over)["family_overequalised"] == 1
    under = members([0, 2, 3, 5, 7, 7], **{"02db": {"h0": 0.5, "h1": 0.1}})
    assert family.figures(under)["family_overequalised"] == 0


def test_missing_or_repeated_member_fails():
    given = members([0, 2, 3, 5, 7, 7])
    with pytest.raises(family.FamilyError):
        family.figures(given[:-1])
    with pytest.raises(family.FamilyError):
        family.figures(given[:-1] + [given[0]])


def test_overequalised_reads_the_trained_values_not_the_linear_pulse():
    given = members([0, 2, 3, 5, 7, 7])
    assert given[0].linear_ratio == pytest.approx(-0.2)
    assert family.figures(given)["family_overequalised"] == 0
    assert family.figures(given)["member_02db_linear_h1_over_h0"] == pytest.approx(-0.2)


def test_table_lists_every_member():
    text = family.table(members([0, 2, 3, 5, 7, 7]), "tt")
    assert all(name in text for name in family.MEMBERS)


def test_low_gain_is_counted_over_trained_members_and_shown_in_the_table():
    given = members([1, 1, 3, 5, 7, 7], **{"02db": {"gain_low": 1}, "05db": {"gain_low": 1,
                                                                             "trained": False}})
    result = family.figures(given)
    assert result["family_low_gain"] == 1
    assert (result["member_02db_gain_low"], result["member_05db_gain_low"],
            result["member_08db_gain_low"]) == (1, 1, 0)
    rows = family.table(given, "ss_hot").splitlines()
    assert rows[1].split()[3] == "gain"
    assert [row.split()[3] for row in rows[2:]] == ["low", "low", "high", "high", "high", "high"]
