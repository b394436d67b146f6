use crate::device::{UnitParams, DEVICES};
use crate::geom::GRID_NM;

/// A SPICE number with an optional scale suffix, in nanometres.
pub fn spice_length_nm(text: &str) -> Result<i64, String> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic() && c != 'e')
        .unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number
        .parse()
        .map_err(|_| format!("'{text}' is not a number"))?;
    let scale = match suffix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        _ => return Err(format!("'{text}' has an unknown scale '{suffix}'")),
    };
    let nm = value * scale * 1e9;
    if !nm.is_finite() || nm <= 0.0 {
        return Err(format!("'{text}' is not a positive length"));
    }
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % GRID_NM != 0 {
        return Err(format!("'{text}' is not on the {GRID_NM} nm grid"));
    }
    Ok(rounded as i64)
}

/// `DEVICE:w=...,l=...[,ng=...]`
pub fn parse_unit(text: &str) -> Result<UnitParams, String> {
    let (device, params) = text
        .split_once(':')
        .ok_or_else(|| format!("--unit: '{text}' is not DEVICE:key=value,..."))?;
    if !DEVICES.contains(&device) {
        return Err(format!(
            "--unit: unknown device '{device}' (known: {})",
            DEVICES.join(", ")
        ));
    }
    let mut w = None;
    let mut l = None;
    let mut ng = None;
    for item in params.split(',') {
        let (key, value) = item
            .split_once('=')
            .ok_or_else(|| format!("--unit: '{item}' is not key=value"))?;
        let slot = match key.trim() {
            "w" => &mut w,
            "l" => &mut l,
            "ng" => &mut ng,
            other => return Err(format!("--unit: unknown parameter '{other}' (known: w, l, ng)")),
        };
        if slot.is_some() {
            return Err(format!("--unit: {key} is given twice"));
        }
        *slot = Some(value.trim().to_string());
    }
    let w = w.ok_or("--unit: w is missing")?;
    let l = l.ok_or("--unit: l is missing")?;
    let ng = match ng {
        None => 1,
        Some(v) => v
            .parse::<i64>()
            .map_err(|_| format!("--unit: ng={v} is not a whole number"))?,
    };
    Ok(UnitParams {
        device: device.to_string(),
        w_nm: spice_length_nm(&w).map_err(|e| format!("--unit: w={e}"))?,
        l_nm: spice_length_nm(&l).map_err(|e| format!("--unit: l={e}"))?,
        ng,
    })
}

/// Rows separated by `/`, one capital letter per slot.
pub fn parse_pattern(text: &str) -> Result<Vec<Vec<char>>, String> {
    let rows: Vec<Vec<char>> = text.split('/').map(|r| r.chars().collect()).collect();
    for (i, row) in rows.iter().enumerate() {
        if row.is_empty() {
            return Err(format!("--pattern: row {} is empty", i + 1));
        }
        if let Some(c) = row.iter().find(|c| !c.is_ascii_uppercase()) {
            return Err(format!(
                "--pattern: '{c}' in row {} is not a label (labels are A to Z)",
                i + 1
            ));
        }
        if row.len() != rows[0].len() {
            return Err(format!(
                "--pattern: row {} has {} slots and row 1 has {}",
                i + 1,
                row.len(),
                rows[0].len()
            ));
        }
    }
    Ok(rows)
}

/// A one-row pattern longer than `most` slots folded into two interleaved
/// rows, the even slots in the first and the odd ones in the second, so
/// that a bank too long for one row keeps its order and its centroid.
pub fn fold_pattern(pattern: Vec<Vec<char>>, most: usize) -> Result<Vec<Vec<char>>, String> {
    if most == 0 {
        return Err("--fold: a row holds at least one slot".into());
    }
    if pattern.iter().all(|row| row.len() <= most) {
        return Ok(pattern);
    }
    let row = match pattern.as_slice() {
        [row] => row,
        _ => return Err("--fold: only a pattern of one row folds".into()),
    };
    if row.len() % 2 == 1 || row.len() > 2 * most {
        return Err(format!(
            "--fold: a row of {} slots folds into two rows of at most {most} only where it is even and at most {}",
            row.len(),
            2 * most
        ));
    }
    let even = row.iter().step_by(2).copied().collect();
    let odd = row.iter().skip(1).step_by(2).copied().collect();
    Ok(vec![even, odd])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_long_row_folds_into_two_interleaved_rows() {
        let fold = |text: &str, most: usize| fold_pattern(parse_pattern(text).unwrap(), most).map(|rows| rows.iter().map(|r| r.iter().collect::<String>()).collect::<Vec<_>>().join("/"));
        assert_eq!(fold("ABBAABBA", 4), Ok("ABAB/BABA".to_string()));
        assert_eq!(fold("ABBAABBA", 8), Ok("ABBAABBA".to_string()));
        assert_eq!(fold("ABBA/BAAB", 2).unwrap_err(), "--fold: only a pattern of one row folds");
        assert!(fold("ABBAABBAA", 5).unwrap_err().contains("a row of 9 slots"));
        assert!(fold("ABBAABBA", 3).unwrap_err().contains("at most 6"));
        assert!(fold("AB", 0).is_err());
    }

    #[test]
    fn lengths_take_spice_suffixes() {
        assert_eq!(spice_length_nm("2u").unwrap(), 2000);
        assert_eq!(spice_length_nm("500n").unwrap(), 500);
        assert_eq!(spice_length_nm("0.5u").unwrap(), 500);
        assert_eq!(spice_length_nm("1e-6").unwrap(), 1000);
        assert_eq!(spice_length_nm("2U").unwrap(), 2000);
        assert!(spice_length_nm("2x").is_err());
        assert!(spice_length_nm("u").is_err());
        assert!(spice_length_nm("-2u").is_err());
        assert!(spice_length_nm("0.1234u").unwrap_err().contains("grid"));
    }

    #[test]
    fn units_are_parsed_and_refused() {
        let u = parse_unit("sg13_lv_nmos:w=4u,l=1u,ng=2").unwrap();
        assert_eq!((u.w_nm, u.l_nm, u.ng), (4000, 1000, 2));
        assert!(parse_unit("nokit_nmos:w=2u,l=0.5u").unwrap_err().starts_with("--unit: unknown device 'nokit_nmos'"));
        assert!(parse_unit("sg13_lv_nmos").is_err());
        assert!(parse_unit("sg13_lv_nmos:w=2u").unwrap_err().contains("l is missing"));
        assert!(parse_unit("sg13_lv_nmos:w=2u,l=1u,w=3u").unwrap_err().contains("twice"));
        assert!(parse_unit("sg13_lv_nmos:w=2u,l=1u,m=2").unwrap_err().contains("unknown parameter 'm'"));
        assert!(parse_unit("sg13_lv_nmos:w=2u,l=1u,ng=x").is_err());
    }

    #[test]
    fn patterns_are_parsed_and_refused() {
        assert_eq!(parse_pattern("ABBA/BAAB").unwrap().len(), 2);
        let e = parse_pattern("ABBA/BAA").unwrap_err();
        assert_eq!(e, "--pattern: row 2 has 3 slots and row 1 has 4");
        assert!(parse_pattern("AB//BA").unwrap_err().contains("row 2 is empty"));
        assert!(parse_pattern("AbBA").unwrap_err().contains("'b'"));
    }
}
