//! Lengths in nanometres written as micrometres, for SPICE and for messages.

/// Nanometres as micrometres (the kit's models take W and L in um): 2000 -> "2", 420 -> "0.42".
pub fn um(nm: i64) -> String {
    let whole = nm / 1000;
    let frac = (nm % 1000).abs();
    if frac == 0 {
        format!("{whole}")
    } else {
        format!("{}{whole}.{}", if nm < 0 && whole == 0 { "-" } else { "" }, format!("{frac:03}").trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometres() {
        assert_eq!(um(2000), "2");
        assert_eq!(um(420), "0.42");
        assert_eq!(um(1005), "1.005");
        assert_eq!(um(500), "0.5");
        assert_eq!(um(-250), "-0.25");
    }
}
