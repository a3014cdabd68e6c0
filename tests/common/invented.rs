//! An invented library header (no kit values) for tests that build Liberty in code.

use meltcalc::liberty::model::{Header, Thresholds, Units};

pub fn header(operating_conditions: &str, voltage_map: Vec<(String, f64)>) -> Header {
    Header {
        units: Units {
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1nW".into(),
            capacitive_load_unit: (1.0, "pf".into()),
        },
        thresholds: Thresholds::uniform(50.0, 20.0, 80.0),
        nom_process: 1.0,
        nom_voltage: 1.8,
        nom_temperature: 25.0,
        operating_conditions: operating_conditions.into(),
        voltage_map,
        default_max_transition: 1.5,
    }
}
