use std::f64::consts::PI;

/// J/K
pub const BOLTZMANN: f64 = 1.380649e-23;

/// Sampled thermal noise of one hold capacitor, volts rms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct KtcNoise {
    pub per_side: f64,
    pub differential: f64,
}

/// Time constant that settles to within `accuracy` (a fraction) in `acquisition` seconds.
pub fn settling_tau(acquisition: f64, accuracy: f64) -> f64 {
    acquisition / (1.0 / accuracy).ln()
}

pub fn bandwidth_from_tau(tau: f64) -> f64 {
    1.0 / (2.0 * PI * tau)
}

/// The method's root-sum-square split. It overstates the bandwidth of two real poles.
pub fn rss_bandwidth(first: f64, second: f64) -> f64 {
    1.0 / (1.0 / (first * first) + 1.0 / (second * second)).sqrt()
}

/// Exact -3 dB frequency of two real poles.
pub fn two_pole_bandwidth(first: f64, second: f64) -> f64 {
    // root of x^2 + (a + b) x - ab = 0 with x = f^2, written without the
    // difference of two near-equal terms
    let a = first * first;
    let b = second * second;
    let sum = a + b;
    let squared = 2.0 * a * b / (sum + (sum * sum + 4.0 * a * b).sqrt());
    squared.sqrt()
}

/// Second pole that, with `first`, gives exactly `bandwidth`.
pub fn two_pole_partner(bandwidth: f64, first: f64) -> Option<f64> {
    if bandwidth.is_nan() || bandwidth <= 0.0 || first <= bandwidth {
        return None;
    }
    let ratio = (bandwidth / first).powi(2);
    let partner = bandwidth * ((1.0 + ratio) / (1.0 - ratio)).sqrt();
    partner.is_finite().then_some(partner)
}

/// Amplitude of the sine at `frequency` whose peak slope equals the slew rate
/// I/(2C) of a bridge that steers `current` onto `capacitance`.
pub fn slew_limited_swing(current: f64, capacitance: f64, frequency: f64) -> f64 {
    current / (2.0 * capacitance) / (2.0 * PI * frequency)
}

/// Change of the held voltage while `leakage` flows out of the hold node.
pub fn droop(leakage: f64, hold_time: f64, capacitance: f64) -> f64 {
    -leakage * hold_time / capacitance
}

pub fn differential_droop(plus: f64, minus: f64, hold_time: f64, capacitance: f64) -> f64 {
    -(plus - minus) * hold_time / capacitance
}

pub fn rc_pole(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

pub fn ktc_noise(temperature: f64, capacitance: f64) -> KtcNoise {
    let power = BOLTZMANN * temperature / capacitance;
    KtcNoise { per_side: power.sqrt(), differential: (2.0 * power).sqrt() }
}

pub fn kelvin(celsius: f64) -> f64 {
    celsius + 273.15
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const GHZ: f64 = 1e9;

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        ((value - expected) / expected).abs() <= tolerance
    }

    #[test]
    fn acquisition_sets_tau() {
        let tau = settling_tau(124.0 * PS, 0.0078);
        assert!((25.5 * PS..25.6 * PS).contains(&tau), "{tau:e}");
    }

    #[test]
    fn tau_sets_bandwidth() {
        let bandwidth = bandwidth_from_tau(25.5 * PS);
        assert!(bandwidth >= 6.0 * GHZ, "{bandwidth:e}");
        assert!(close(bandwidth, 6.241 * GHZ, 0.001), "{bandwidth:e}");
    }

    #[test]
    fn root_sum_square_split() {
        let total = rss_bandwidth(10.0 * GHZ, 8.0 * GHZ);
        assert!(close(total, 6.247 * GHZ, 0.001), "{total:e}");
        assert!(close(rss_bandwidth(8.0 * GHZ, 10.0 * GHZ), total, 1e-12));
    }

    #[test]
    fn bridge_slew() {
        let swing = slew_limited_swing(25e-3, 0.6 * PS, 10.0 * GHZ);
        assert!(close(swing, 0.33, 0.005), "{swing}");
    }

    #[test]
    fn bridge_pole() {
        let pole = rc_pole(26.5, 0.6 * PS);
        assert!(close(pole, 10.0 * GHZ, 0.005), "{pole:e}");
    }

    #[test]
    fn single_ended_droop() {
        // 1 uA for 2 ns on 1 pF
        assert!(close(droop(1e-6, 2e-9, 1e-12), -2e-3, 1e-9));
        assert!(close(droop(-1e-6, 2e-9, 1e-12), 2e-3, 1e-9));
        // 50 nA for 4 ns on 0.5 pF
        assert!(close(droop(50e-9, 4e-9, 0.5e-12), -0.4e-3, 1e-9));
    }

    #[test]
    fn differential_droop_follows_the_difference() {
        // 1.2 uA and 1.0 uA for 2 ns on 1 pF
        assert!(close(differential_droop(1.2e-6, 1.0e-6, 2e-9, 1e-12), -0.4e-3, 1e-9));
        assert!(close(differential_droop(1.0e-6, 1.2e-6, 2e-9, 1e-12), 0.4e-3, 1e-9));
        assert_eq!(differential_droop(1e-6, 1e-6, 2e-9, 1e-12), 0.0);
    }

    #[test]
    fn sampled_noise_of_one_picofarad() {
        let room = ktc_noise(300.0, 1e-12);
        assert!(close(room.per_side, 64.36e-6, 0.001), "{:e}", room.per_side);
        assert!(close(room.differential, 91.02e-6, 0.001), "{:e}", room.differential);

        // by hand: 1.380649e-23 * 398 / 1e-12 = 5.4950e-9 V^2
        let hot = ktc_noise(398.0, 1e-12);
        assert!(close(hot.per_side, 74.13e-6, 0.001), "{:e}", hot.per_side);
        assert!(close(hot.differential, 104.83e-6, 0.001), "{:e}", hot.differential);

        assert!(close(ktc_noise(kelvin(125.0), 1e-12).per_side, 74.13e-6, 0.001));
    }

    #[test]
    fn celsius_to_kelvin() {
        assert_eq!(kelvin(0.0), 273.15);
        assert!(close(kelvin(-40.0), 233.15, 1e-12));
    }

    #[test]
    fn exact_two_pole_bandwidth() {
        let equal = two_pole_bandwidth(1.414 * GHZ, 1.414 * GHZ);
        assert!(close(equal, 0.910 * GHZ, 0.001), "{equal:e}");

        let bridge = two_pole_bandwidth(10.0 * GHZ, 8.0 * GHZ);
        assert!(close(bridge, 5.706 * GHZ, 0.001), "{bridge:e}");
        assert!(bridge < 0.95 * rss_bandwidth(10.0 * GHZ, 8.0 * GHZ));
        assert!(close(two_pole_bandwidth(8.0 * GHZ, 10.0 * GHZ), bridge, 1e-12));

        // one pole far away leaves the other
        assert!(close(two_pole_bandwidth(1.0 * GHZ, 1e6 * GHZ), 1.0 * GHZ, 1e-6));
    }

    #[test]
    fn partner_round_trips() {
        for first in [1.1, 1.414, 2.0, 5.0] {
            let second = two_pole_partner(1.0 * GHZ, first * GHZ).unwrap();
            let bandwidth = two_pole_bandwidth(first * GHZ, second);
            assert!(close(bandwidth, 1.0 * GHZ, 1e-9), "{first}: {bandwidth:e}");
        }
        let equal = two_pole_partner(0.910 * GHZ, 1.414 * GHZ).unwrap();
        assert!(close(equal, 1.414 * GHZ, 0.001), "{equal:e}");
    }

    #[test]
    fn partner_needs_a_faster_first_pole() {
        assert_eq!(two_pole_partner(1.0 * GHZ, 1.0 * GHZ), None);
        assert_eq!(two_pole_partner(1.0 * GHZ, 0.999 * GHZ), None);
        let far = two_pole_partner(1.0 * GHZ, 1.001 * GHZ).unwrap();
        assert!(far > 10.0 * GHZ, "{far:e}");
    }
}
