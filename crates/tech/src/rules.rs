//! The rule table: one data file (`rules.tsv`), parsed and validated once.
//! Cells get a `Rules` value (one profile, already checked) and look rules up
//! by name.

use std::collections::BTreeMap;
use std::fmt;

pub const RULE_TABLE_TSV: &str = include_str!("rules.tsv");

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Profile {
    /// The kit's minimum rules, one cut per connection.
    Minimum,
    /// Our margins (docs/relaxed-profile.md), two cuts wherever they fit.
    Relaxed,
}

impl Profile {
    pub const ALL: [Profile; 2] = [Profile::Relaxed, Profile::Minimum];
    pub fn name(self) -> &'static str {
        match self {
            Profile::Minimum => "minimum",
            Profile::Relaxed => "relaxed",
        }
    }
    pub fn parse(s: &str) -> Result<Profile, String> {
        match s {
            "minimum" => Ok(Profile::Minimum),
            "relaxed" => Ok(Profile::Relaxed),
            _ => Err(format!("unknown profile '{s}' (expected relaxed or minimum)")),
        }
    }
}

impl fmt::Display for Profile {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RuleKind {
    Width,
    Space,
    Enclose,
    Extend,
    Size,
    Area,
    Policy,
}

#[derive(Clone, Debug)]
pub struct Rule {
    pub name: String,
    /// The kit's rule id (e.g. `licon.8a`).
    pub kit_id: String,
    pub kind: RuleKind,
    /// Where the minimum is checked against the kit: `magic` (sky130A.tech),
    /// `klayout` (sky130A_mr.drc), `drm` (not in a deck) or `policy` (ours).
    pub source: String,
    pub minimum: i64,
    pub relaxed: i64,
    pub why: String,
}

impl Rule {
    pub fn value(&self, p: Profile) -> i64 {
        match p {
            Profile::Minimum => self.minimum,
            Profile::Relaxed => self.relaxed,
        }
    }
}

/// The whole table, both profiles.
#[derive(Clone, Debug)]
pub struct RuleTable {
    pub rules: Vec<Rule>,
}

impl RuleTable {
    /// Parse and validate the built-in table.
    pub fn load() -> Result<RuleTable, String> {
        RuleTable::parse(RULE_TABLE_TSV)
    }

    pub fn parse(text: &str) -> Result<RuleTable, String> {
        let mut rules = vec![];
        for (n, line) in text.lines().enumerate() {
            if line.starts_with('#') || line.trim().is_empty() {
                continue;
            }
            let f: Vec<&str> = line.split('\t').collect();
            if f.len() != 7 {
                return Err(format!("rules.tsv line {}: {} fields, expected 7", n + 1, f.len()));
            }
            let kind = match f[2] {
                "width" => RuleKind::Width,
                "space" => RuleKind::Space,
                "enclose" => RuleKind::Enclose,
                "extend" => RuleKind::Extend,
                "size" => RuleKind::Size,
                "area" => RuleKind::Area,
                "policy" => RuleKind::Policy,
                k => return Err(format!("rules.tsv line {}: unknown kind '{k}'", n + 1)),
            };
            let num = |s: &str| s.parse::<i64>().map_err(|_| format!("rules.tsv line {}: bad number '{s}'", n + 1));
            rules.push(Rule {
                name: f[0].into(),
                kit_id: f[1].into(),
                kind,
                source: f[3].into(),
                minimum: num(f[4])?,
                relaxed: num(f[5])?,
                why: f[6].into(),
            });
        }
        let t = RuleTable { rules };
        t.validate()?;
        Ok(t)
    }

    fn validate(&self) -> Result<(), String> {
        let mut names = std::collections::BTreeSet::new();
        for r in &self.rules {
            if !names.insert(&r.name) {
                return Err(format!("rule {} defined twice", r.name));
            }
            if r.minimum <= 0 || r.relaxed <= 0 {
                return Err(format!("rule {} ({}): values must be positive", r.name, r.kit_id));
            }
            match r.kind {
                RuleKind::Size if r.relaxed != r.minimum => {
                    return Err(format!("rule {} ({}): a size cannot be relaxed", r.name, r.kit_id))
                }
                RuleKind::Policy => {}
                _ if r.relaxed < r.minimum => {
                    return Err(format!(
                        "rule {} ({}): relaxed {} is below the kit minimum {}",
                        r.name, r.kit_id, r.relaxed, r.minimum
                    ))
                }
                _ => {}
            }
            if !matches!(r.kind, RuleKind::Area | RuleKind::Policy)
                && (r.minimum % crate::GRID_NM != 0 || r.relaxed % crate::GRID_NM != 0)
            {
                return Err(format!("rule {} ({}): off the {} nm grid", r.name, r.kit_id, crate::GRID_NM));
            }
            if !["magic", "klayout", "drm", "policy"].contains(&r.source.as_str()) {
                return Err(format!("rule {}: unknown source '{}'", r.name, r.source));
            }
        }
        Ok(())
    }

    /// The checked rule set of one profile.
    pub fn profile(&self, p: Profile) -> Rules {
        Rules { profile: p, values: self.rules.iter().map(|r| (r.name.clone(), r.value(p))).collect() }
    }
}

/// One profile's rules; look up by name (`rules["li.space"]`).
#[derive(Clone, Debug)]
pub struct Rules {
    pub profile: Profile,
    values: BTreeMap<String, i64>,
}

impl Rules {
    pub fn get(&self, name: &str) -> Option<i64> {
        self.values.get(name).copied()
    }
}

impl std::ops::Index<&str> for Rules {
    type Output = i64;
    fn index(&self, name: &str) -> &i64 {
        self.values.get(name).unwrap_or_else(|| panic!("no rule named '{name}' in the rule table"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn builtin_table_is_valid() {
        let t = RuleTable::load().unwrap();
        assert!(t.rules.len() > 20);
        assert_eq!(t.profile(Profile::Minimum)["li.space"], 170);
    }

    #[test]
    fn relaxed_below_minimum_is_rejected() {
        let bad = "li.space\tli.3\tspace\tmagic\t170\t160\twhy\n";
        assert!(RuleTable::parse(bad).unwrap_err().contains("below the kit minimum"));
    }

    #[test]
    fn off_grid_and_bad_size_rejected() {
        assert!(RuleTable::parse("a\tx.1\tspace\tmagic\t171\t175\tw\n").unwrap_err().contains("grid"));
        assert!(RuleTable::parse("a\tx.1\tsize\tmagic\t170\t180\tw\n").unwrap_err().contains("size"));
    }

    #[test]
    #[should_panic(expected = "no rule named")]
    fn unknown_rule_panics_with_name() {
        let _ = RuleTable::load().unwrap().profile(Profile::Relaxed)["no.such"];
    }
}
