use crate::error::{fail, Error, Result};

/// One capture run: a strike of `charge` coulombs at `time` seconds from the sampling edge.
pub trait Bench {
    fn captured(&mut self, charge: f64, time: f64) -> Result<bool>;
}

/// A bench that counts its runs.
pub struct Counted<'a> {
    bench: &'a mut dyn Bench,
    pub runs: usize,
}

impl<'a> Counted<'a> {
    pub fn new(bench: &'a mut dyn Bench) -> Self {
        Counted { bench, runs: 0 }
    }
}

impl Bench for Counted<'_> {
    fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
        self.runs += 1;
        self.bench.captured(charge, time)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    /// s, the widest bracket that places an edge
    pub resolution: f64,
    /// strike times in a sweep, both bounds included
    pub sweep_steps: usize,
    pub edge_steps: usize,
    /// bracket width over its top that ends the charge bisection
    pub charge_tolerance: f64,
    /// trial charges in all, halvings included
    pub charge_steps: usize,
    pub scan_limit: usize,
    /// s between the strike times of a scan of an old span
    pub scan_step: f64,
}

impl Limits {
    /// The configuration's limits in s.
    pub fn of(capture: &crate::config::CaptureConfig) -> Limits {
        Limits {
            resolution: capture.resolution_ps * 1e-12,
            sweep_steps: capture.sweep_steps,
            edge_steps: capture.edge_steps,
            charge_tolerance: capture.charge_tolerance,
            charge_steps: capture.charge_steps,
            scan_limit: capture.scan_limit,
            scan_step: capture.scan_step_ps * 1e-12,
        }
    }
}

/// Captured strike times from `early` to `late`, both captured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span {
    pub early: f64,
    pub late: f64,
}

impl Span {
    pub fn width(&self) -> f64 {
        self.late - self.early
    }

    pub fn centre(&self) -> f64 {
        0.5 * (self.early + self.late)
    }
}

/// The earliest and latest strike time the bench may run.
#[derive(Debug, Clone, Copy)]
pub struct Bounds {
    pub first: f64,
    pub last: f64,
}

#[derive(Debug, Clone, Copy)]
pub struct Minimum {
    /// the least charge seen captured
    pub charge: f64,
    pub span: Span,
    /// the greatest charge seen not captured
    pub uncaptured: f64,
    pub trials: usize,
    pub runs: usize,
}

#[derive(Debug, Clone, Copy)]
enum Side {
    Early,
    Late,
}

impl Side {
    fn sign(self) -> f64 {
        match self {
            Side::Early => -1.0,
            Side::Late => 1.0,
        }
    }

    fn bound(self, bounds: &Bounds) -> f64 {
        match self {
            Side::Early => bounds.first,
            Side::Late => bounds.last,
        }
    }
}

fn run(bench: &mut dyn Bench, charge: f64, time: f64) -> Result<bool> {
    bench.captured(charge, time).map_err(|error| Error(format!("charge {:e} C at {:e} s: {}", charge, time, error)))
}

fn touching<T>(charge: f64, side: Side, bounds: &Bounds) -> Result<T> {
    let place = match side {
        Side::Early => "the run's start",
        Side::Late => "the latest strike time",
    };
    fail(format!(
        "charge {:e} C: a span is captured at {:e} s and touches {}, so its window would come out short",
        charge,
        side.bound(bounds),
        place
    ))
}

fn check(charge: f64, bounds: &Bounds, limits: &Limits) -> Result<()> {
    if !(charge > 0.0 && charge.is_finite()) {
        return fail(format!("a strike charge of {:e} C", charge));
    }
    if !(bounds.first.is_finite() && bounds.last.is_finite() && bounds.first < bounds.last) {
        return fail(format!("strike times from {:e} s to {:e} s leave no run", bounds.first, bounds.last));
    }
    if !(limits.resolution > 0.0 && limits.resolution.is_finite()) {
        return fail(format!("a capture resolution of {:e} s", limits.resolution));
    }
    Ok(())
}

/// The captured end of a bracket narrowed to the resolution.
fn edge(bench: &mut dyn Bench, charge: f64, inside: f64, outside: f64, limits: &Limits) -> Result<f64> {
    let mut halvings = 0;
    let mut width = (inside - outside).abs();
    while width > limits.resolution {
        width /= 2.0;
        halvings += 1;
    }
    if halvings > limits.edge_steps {
        return fail(format!(
            "charge {:e} C: the edge between {:e} s and {:e} s needs {} halvings, more than {}, to reach {:e} s",
            charge, inside, outside, halvings, limits.edge_steps, limits.resolution
        ));
    }

    let (mut inside, mut outside) = (inside, outside);
    for _ in 0..halvings {
        let middle = 0.5 * (inside + outside);
        if run(bench, charge, middle)? {
            inside = middle;
        } else {
            outside = middle;
        }
    }
    Ok(inside)
}

/// Both ends run again. A bench that turns a captured end uncaptured gives no span worth keeping.
fn confirm(bench: &mut dyn Bench, charge: f64, span: Span) -> Result<Span> {
    let ends = if span.early == span.late { vec![span.early] } else { vec![span.early, span.late] };
    for time in ends {
        if !run(bench, charge, time)? {
            return fail(format!(
                "charge {:e} C: the span {:e} s to {:e} s has its end at {:e} s captured once and then not, \
                 so the bench does not repeat its answers",
                charge, span.early, span.late, time
            ));
        }
    }
    Ok(span)
}

/// Equal steps across the bounds, both included.
fn sweep_times(bounds: &Bounds, limits: &Limits) -> Vec<f64> {
    let last = limits.sweep_steps - 1;
    (0..limits.sweep_steps)
        .map(|index| match index {
            _ if index == last => bounds.last,
            _ => bounds.first + (bounds.last - bounds.first) * index as f64 / last as f64,
        })
        .collect()
}

/// Every span at one charge, from equal steps across the bounds.
pub fn sweep(bench: &mut dyn Bench, charge: f64, bounds: &Bounds, limits: &Limits) -> Result<Vec<Span>> {
    check(charge, bounds, limits)?;
    if limits.sweep_steps < 2 {
        return fail(format!("a sweep of {} strike times", limits.sweep_steps));
    }

    // samples
    let last = limits.sweep_steps - 1;
    let times = sweep_times(bounds, limits);
    let mut seen = Vec::with_capacity(times.len());
    for time in &times {
        seen.push(run(bench, charge, *time)?);
    }
    if seen[0] {
        return touching(charge, Side::Early, bounds);
    }
    if seen[last] {
        return touching(charge, Side::Late, bounds);
    }

    // runs of captured samples
    let mut spans = Vec::new();
    let mut index = 1;
    while index < last {
        if !seen[index] {
            index += 1;
            continue;
        }
        let start = index;
        while seen[index + 1] {
            index += 1;
        }
        let early = edge(bench, charge, times[start], times[start - 1], limits)?;
        let late = edge(bench, charge, times[index], times[index + 1], limits)?;
        spans.push(Span { early, late });
        index += 1;
    }

    spans.into_iter().map(|span| confirm(bench, charge, span)).collect()
}

/// The latest captured time in a span, scanned from its late end.
fn scan(bench: &mut dyn Bench, charge: f64, span: &Span, limits: &Limits) -> Result<Option<f64>> {
    let mut step = 0;
    loop {
        if step == limits.scan_limit {
            return fail(format!(
                "charge {:e} C: the scan of the span {:e} s to {:e} s needs more than {} strike times {:e} s apart",
                charge, span.early, span.late, limits.scan_limit, limits.scan_step
            ));
        }
        let time = (span.late - step as f64 * limits.scan_step).max(span.early);
        if run(bench, charge, time)? {
            return Ok(Some(time));
        }
        if time <= span.early {
            return Ok(None);
        }
        step += 1;
    }
}

/// One edge, bisected from a captured time out past the previous edge.
fn reach(
    bench: &mut dyn Bench,
    charge: f64,
    inside: f64,
    from: f64,
    side: Side,
    bounds: &Bounds,
    limits: &Limits,
) -> Result<f64> {
    let bound = side.bound(bounds);
    let mut inside = inside;
    let mut distance = limits.resolution;
    let outside = loop {
        let mut time = from + side.sign() * distance;
        if (time - bound) * side.sign() >= 0.0 {
            time = bound;
        }
        if !run(bench, charge, time)? {
            break time;
        }
        if time == bound {
            return touching(charge, side, bounds);
        }
        inside = time;
        distance *= 2.0;
    };
    edge(bench, charge, inside, outside, limits)
}

/// The span at a new charge from the span at a nearby one; none where the old span holds no captured time.
pub fn track(bench: &mut dyn Bench, charge: f64, previous: &Span, bounds: &Bounds, limits: &Limits) -> Result<Option<Span>> {
    check(charge, bounds, limits)?;
    if !(bounds.first <= previous.early && previous.early <= previous.late && previous.late <= bounds.last) {
        return fail(format!(
            "the span {:e} s to {:e} s does not lie within the strike times {:e} s to {:e} s",
            previous.early, previous.late, bounds.first, bounds.last
        ));
    }

    // As the charge falls the pulse ends sooner while its leading edge barely moves, so the span can
    // leave the old centre. We scan the old span from its late end before calling the charge uncaptured.
    let centre = previous.centre();
    let inside = if run(bench, charge, centre)? {
        centre
    } else {
        match scan(bench, charge, previous, limits)? {
            Some(time) => time,
            None => return Ok(None),
        }
    };

    let early = reach(bench, charge, inside, previous.early, Side::Early, bounds, limits)?;
    let late = reach(bench, charge, inside, previous.late, Side::Late, bounds, limits)?;
    confirm(bench, charge, Span { early, late }).map(Some)
}

/// The least captured charge, bisected below a captured `top` whose span is `span`.
pub fn minimum(bench: &mut dyn Bench, top: f64, span: &Span, bounds: &Bounds, limits: &Limits) -> Result<Minimum> {
    check(top, bounds, limits)?;
    if !(limits.charge_tolerance > 0.0 && limits.charge_tolerance < 1.0) {
        return fail(format!("a charge tolerance of {}", limits.charge_tolerance));
    }
    let mut counted = Counted::new(bench);
    let mut top = top;
    let mut span = *span;
    let mut trials = 0;

    // halve down to an uncaptured charge
    let bottom = loop {
        if trials == limits.charge_steps {
            return fail(format!(
                "every charge halved down to {:e} C was captured, and {} trial charges find no bottom",
                top, limits.charge_steps
            ));
        }
        let charge = 0.5 * top;
        trials += 1;
        match track(&mut counted, charge, &span, bounds, limits)? {
            Some(found) => {
                top = charge;
                span = found;
            }
            None => break charge,
        }
    };

    bisect(&mut counted, (top, span), bottom, trials, bounds, limits)
}

/// The bracket from a captured `top` with its span down to an uncaptured `bottom`, bisected to the charge
/// tolerance; `trials` counts the trial charges run before it.
fn bisect(counted: &mut Counted, top: (f64, Span), bottom: f64, trials: usize, bounds: &Bounds, limits: &Limits) -> Result<Minimum> {
    let (mut top, mut span) = top;
    let (mut bottom, mut trials) = (bottom, trials);
    while top - bottom > limits.charge_tolerance * top {
        if trials == limits.charge_steps {
            return fail(format!(
                "the charge bracket {:e} C to {:e} C is still wider than {} of its top after {} trial charges",
                bottom, top, limits.charge_tolerance, trials
            ));
        }
        let charge = 0.5 * (top + bottom);
        trials += 1;
        match track(counted, charge, &span, bounds, limits)? {
            Some(found) => {
                top = charge;
                span = found;
            }
            None => bottom = charge,
        }
    }
    Ok(Minimum { charge: top, span, uncaptured: bottom, trials, runs: counted.runs })
}

/// The least captured charge near a known one, `hint` with its span `span` (a table's): the bracket
/// hint × (1 + spread) to hint / (1 + spread) with both ends run, the top tracked from `span` and the
/// bottom from the top's span, each end widened by doubling its spread where it is wrong, then bisected
/// as `minimum` bisects. A top that finds no span counts as uncaptured, so a span that lies elsewhere
/// widens the top until the charge steps run out, and fails there.
pub fn minimum_near(bench: &mut dyn Bench, hint: f64, span: &Span, spread: f64, bounds: &Bounds, limits: &Limits) -> Result<Minimum> {
    check(hint, bounds, limits)?;
    if !(limits.charge_tolerance > 0.0 && limits.charge_tolerance < 1.0) {
        return fail(format!("a charge tolerance of {}", limits.charge_tolerance));
    }
    if !(spread > 0.0 && spread.is_finite()) {
        return fail(format!("a spread of {} about the known least charge", spread));
    }
    let mut counted = Counted::new(bench);
    let mut trials = 0;
    let mut bottom: Option<f64> = None;

    // the top: captured, widened upward where it is not
    let mut distance = spread;
    let top = loop {
        if trials == limits.charge_steps {
            return fail(format!(
                "no charge up to {:e} C, {} times the known least charge {:e} C, was captured from the span {:e} s to {:e} s in {} trial charges",
                hint * (1.0 + 0.5 * distance),
                1.0 + 0.5 * distance,
                hint,
                span.early,
                span.late,
                limits.charge_steps
            ));
        }
        let charge = hint * (1.0 + distance);
        trials += 1;
        match track(&mut counted, charge, span, bounds, limits)? {
            Some(found) => break (charge, found),
            None => {
                bottom = Some(charge);
                distance *= 2.0;
            }
        }
    };

    // the bottom: not captured, widened downward where it is
    let (mut top, mut distance) = (top, spread);
    let bottom = match bottom {
        Some(charge) => charge,
        None => loop {
            if trials == limits.charge_steps {
                return fail(format!(
                    "every charge down to {:e} C was captured, and {} trial charges find no bottom below the known least charge {:e} C",
                    top.0, limits.charge_steps, hint
                ));
            }
            let charge = hint / (1.0 + distance);
            trials += 1;
            match track(&mut counted, charge, &top.1, bounds, limits)? {
                Some(found) => {
                    top = (charge, found);
                    distance *= 2.0;
                }
                None => break charge,
            }
        },
    };
    bisect(&mut counted, top, bottom, trials, bounds, limits)
}

/// The sweep's strike times outside `tracked`, each of which must not be captured: a window holds one span,
/// and the span tracked from the least captured charge must be it. Returns the runs it took.
pub fn alone(bench: &mut dyn Bench, charge: f64, tracked: &Span, bounds: &Bounds, limits: &Limits) -> Result<usize> {
    check(charge, bounds, limits)?;
    if limits.sweep_steps < 2 {
        return fail(format!("a sweep of {} strike times", limits.sweep_steps));
    }
    let mut runs = 0;
    let mut outside: Vec<f64> = Vec::new();
    for time in sweep_times(bounds, limits) {
        // the tracked edges lie within the resolution of the true ones
        if time >= tracked.early - limits.resolution && time <= tracked.late + limits.resolution {
            continue;
        }
        runs += 1;
        if run(bench, charge, time)? {
            outside.push(time);
        }
    }
    if let (Some(first), Some(last)) = (outside.first(), outside.last()) {
        return fail(format!(
            "charge {:e} C: a sweep captures {} strike times from {:e} s to {:e} s outside the tracked span {:e} s to {:e} s, \
             so the window holds more than one span",
            charge,
            outside.len(),
            first,
            last,
            tracked.early,
            tracked.late
        ));
    }
    Ok(runs)
}

/// The first of `times` that is captured.
pub fn first_captured(bench: &mut dyn Bench, charge: f64, times: &[f64]) -> Result<Option<f64>> {
    for time in times {
        if run(bench, charge, *time)? {
            return Ok(Some(*time));
        }
    }
    Ok(None)
}

/// Overlapping spans joined.
fn merged(mut spans: Vec<Span>) -> Vec<Span> {
    spans.sort_by(|a, b| a.early.total_cmp(&b.early));
    let mut joined: Vec<Span> = Vec::with_capacity(spans.len());
    for span in spans {
        match joined.last_mut() {
            Some(last) if span.early <= last.late => last.late = last.late.max(span.late),
            _ => joined.push(span),
        }
    }
    joined
}

/// The spans at each charge, tracked outward from the least captured charge `start`.
pub fn windows(
    bench: &mut dyn Bench,
    charges: &[f64],
    start: (f64, &Span),
    bounds: &Bounds,
    limits: &Limits,
) -> Result<Vec<(f64, Vec<Span>)>> {
    let (least, first) = start;
    check(least, bounds, limits)?;
    for charge in charges {
        check(*charge, bounds, limits)?;
    }

    // Nearest first and ties to the lower charge, so the order asked does not change the result.
    let distance = |charge: f64| (charge - least).abs();
    let mut order = charges.to_vec();
    order.sort_by(|a, b| distance(*a).total_cmp(&distance(*b)).then(a.total_cmp(b)));
    order.dedup();

    let mut done: Vec<(f64, Vec<Span>)> = vec![(least, vec![*first])];
    for charge in order {
        let nearest = done
            .iter()
            .min_by(|a, b| (a.0 - charge).abs().total_cmp(&(b.0 - charge).abs()).then(a.0.total_cmp(&b.0)))
            .expect("the start is done");
        let spans = if nearest.0 == charge {
            nearest.1.clone()
        } else {
            let previous = nearest.1.clone();
            let mut found = Vec::new();
            for span in &previous {
                if let Some(span) = track(bench, charge, span, bounds, limits)? {
                    found.push(span);
                }
            }
            merged(found)
        };
        if spans.is_empty() {
            if charge >= least {
                return fail(format!(
                    "charge {:e} C: no span at a charge at or above the minimum {:e} C, so the capture search \
                     lost its span on the way",
                    charge, least
                ));
            }
            return fail(format!("charge {:e} C lies below the minimum {:e} C and shows no span", charge, least));
        }
        done.push((charge, spans));
    }

    Ok(charges
        .iter()
        .map(|charge| done.iter().find(|entry| entry.0 == *charge).cloned().expect("every charge is done"))
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    // latch model, fC and ps
    const REFERENCE: f64 = 20e-15;
    const LEAST: f64 = 8e-15;
    const LATE: f64 = 40e-12;

    fn limits() -> Limits {
        Limits { resolution: PS, sweep_steps: 64, edge_steps: 16, charge_tolerance: 0.01, charge_steps: 12, scan_limit: 400, scan_step: PS }
    }

    fn bounds() -> Bounds {
        Bounds { first: -300.0 * PS, last: 200.0 * PS }
    }

    /// Captures between two edges that close on one point as the charge falls to LEAST. At REFERENCE
    /// the span runs from LATE - 60 ps to LATE, and at half of it from about LATE - 26 ps to LATE - 1 ps.
    #[derive(Default)]
    struct Latch {
        runs: usize,
    }

    impl Latch {
        fn edges(charge: f64) -> Option<(f64, f64)> {
            if charge < LEAST {
                return None;
            }
            let opening = ((charge - LEAST) / (REFERENCE - LEAST)).sqrt();
            let point = LATE - 2.0 * PS;
            Some((point - 58.0 * PS * opening, point + 2.0 * PS * opening))
        }

        fn covers(charge: f64, time: f64) -> bool {
            Latch::edges(charge).is_some_and(|(early, late)| early <= time && time <= late)
        }
    }

    impl Bench for Latch {
        fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
            self.runs += 1;
            Ok(Latch::covers(charge, time))
        }
    }

    /// Fixed spans at every charge.
    struct Fixed {
        spans: Vec<(f64, f64)>,
        runs: usize,
    }

    impl Fixed {
        fn new(spans: &[(f64, f64)]) -> Self {
            Fixed { spans: spans.to_vec(), runs: 0 }
        }
    }

    impl Bench for Fixed {
        fn captured(&mut self, _charge: f64, time: f64) -> Result<bool> {
            self.runs += 1;
            Ok(self.spans.iter().any(|(early, late)| *early <= time && time <= *late))
        }
    }

    /// The latch until a number of runs, then no value to read.
    struct Garbled {
        runs: usize,
        good: usize,
    }

    impl Bench for Garbled {
        fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
            self.runs += 1;
            if self.runs > self.good {
                return fail("no value q_judge");
            }
            Ok(Latch::covers(charge, time))
        }
    }

    /// The latch, except that a strike captured once reads uncaptured when run again.
    #[derive(Default)]
    struct Fading {
        captured: Vec<(f64, f64)>,
    }

    impl Bench for Fading {
        fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
            if self.captured.contains(&(charge, time)) {
                return Ok(false);
            }
            let answer = Latch::covers(charge, time);
            if answer {
                self.captured.push((charge, time));
            }
            Ok(answer)
        }
    }

    /// The latch with nothing captured between two charges.
    struct Gap {
        from: f64,
        to: f64,
    }

    impl Bench for Gap {
        fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
            Ok(!(self.from..=self.to).contains(&charge) && Latch::covers(charge, time))
        }
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        result.unwrap_err().0
    }

    fn near(span: Span, edges: (f64, f64)) -> bool {
        (span.early - edges.0).abs() <= PS && (span.late - edges.1).abs() <= PS
    }

    fn reference_span() -> Span {
        let spans = sweep(&mut Latch::default(), REFERENCE, &bounds(), &limits()).unwrap();
        assert_eq!(spans.len(), 1);
        spans[0]
    }

    fn least() -> Minimum {
        minimum(&mut Latch::default(), REFERENCE, &reference_span(), &bounds(), &limits()).unwrap()
    }

    #[test]
    fn a_span_off_its_old_centre_is_found_and_followed_to_the_minimum() {
        let span = reference_span();
        assert!(near(span, (LATE - 60.0 * PS, LATE)));

        // the old centre is not captured at half the charge
        let half = 0.5 * REFERENCE;
        assert!(!Latch::covers(half, span.centre()));
        let found = track(&mut Latch::default(), half, &span, &bounds(), &limits()).unwrap().unwrap();
        assert!(near(found, Latch::edges(half).unwrap()));

        let mut latch = Latch::default();
        let least = minimum(&mut latch, REFERENCE, &span, &bounds(), &limits()).unwrap();
        assert!(least.charge >= LEAST && least.charge - LEAST <= 0.01 * least.charge);
        assert!(least.uncaptured < least.charge);
        assert!(near(least.span, Latch::edges(least.charge).unwrap()));
        assert_eq!(least.runs, latch.runs);
    }

    #[test]
    fn a_coarser_scan_finds_the_same_minimum_within_its_tolerance() {
        // the span narrows to nothing at LEAST, so a 4 ps scan can only miss charges just above it
        let span = reference_span();
        let fine = minimum(&mut Latch::default(), REFERENCE, &span, &bounds(), &limits()).unwrap();
        let mut coarse_latch = Latch::default();
        let coarse = minimum(&mut coarse_latch, REFERENCE, &span, &bounds(), &Limits { scan_step: 4.0 * PS, ..limits() }).unwrap();
        assert!(coarse.charge >= LEAST && coarse.charge - LEAST <= 0.01 * coarse.charge, "{:e}", coarse.charge);
        assert!((coarse.charge / fine.charge - 1.0).abs() <= 0.01, "{:e} {:e}", coarse.charge, fine.charge);
        assert!(coarse.runs < fine.runs, "{} {}", coarse.runs, fine.runs);

        // a scan 4 ps apart still takes both ends of the old span
        let mut fixed = Fixed::new(&[(200.0 * PS, 210.0 * PS)]);
        let old = Span { early: 0.0, late: 10.0 * PS };
        assert_eq!(track(&mut fixed, REFERENCE, &old, &bounds(), &Limits { scan_step: 4.0 * PS, ..limits() }).unwrap(), None);
        // the centre, then 10, 6, 2 and 0 ps
        assert_eq!(fixed.runs, 5);
    }

    #[test]
    fn nothing_in_the_old_span_counts_as_not_captured() {
        let span = reference_span();
        assert_eq!(track(&mut Latch::default(), 0.3 * REFERENCE, &span, &bounds(), &limits()).unwrap(), None);

        // the centre, then every picosecond from 100 ps down to 0 ps
        let mut fixed = Fixed::new(&[(200.0 * PS, 210.0 * PS)]);
        let old = Span { early: 0.0, late: 100.0 * PS };
        assert_eq!(track(&mut fixed, REFERENCE, &old, &bounds(), &limits()).unwrap(), None);
        assert_eq!(fixed.runs, 102);
    }

    #[test]
    fn a_span_at_either_bound_fails() {
        let early = [(-310.0 * PS, -250.0 * PS)];
        let late = [(150.0 * PS, 205.0 * PS)];
        assert!(message(sweep(&mut Fixed::new(&early), REFERENCE, &bounds(), &limits())).contains("touches the run's start"));
        assert!(message(sweep(&mut Fixed::new(&late), REFERENCE, &bounds(), &limits())).contains("touches the latest strike time"));

        // stepping out from an old span that lay inside the bounds
        let old = Span { early: -295.0 * PS, late: -250.0 * PS };
        let mut fixed = Fixed::new(&early);
        assert!(message(track(&mut fixed, REFERENCE, &old, &bounds(), &limits())).contains("touches the run's start"));
        let old = Span { early: 150.0 * PS, late: 195.0 * PS };
        assert!(message(track(&mut Fixed::new(&late), REFERENCE, &old, &bounds(), &limits())).contains("touches the latest strike time"));

        // a span that ends just inside the bounds is kept
        let inside = [(-299.5 * PS, -250.0 * PS)];
        let old = Span { early: -295.0 * PS, late: -250.0 * PS };
        let found = track(&mut Fixed::new(&inside), REFERENCE, &old, &bounds(), &limits()).unwrap().unwrap();
        assert!(near(found, inside[0]));
    }

    #[test]
    fn an_edge_one_halving_past_its_steps_fails() {
        // binary fractions of a second, so every midpoint is exact
        let unit = 2f64.powi(-24);
        let bounds = Bounds { first: -2.0 * unit, last: 2.0 * unit };
        let exact = Limits { resolution: 2f64.powi(-40), sweep_steps: 5, edge_steps: 16, ..limits() };
        let mut fixed = Fixed::new(&[(-0.3 * unit, 0.6 * unit)]);
        let spans = sweep(&mut fixed, REFERENCE, &bounds, &exact).unwrap();
        assert_eq!(spans.len(), 1);
        assert!((spans[0].early + 0.3 * unit).abs() <= exact.resolution);
        assert!((spans[0].late - 0.6 * unit).abs() <= exact.resolution);
        // samples, two edges, two confirming runs
        assert_eq!(fixed.runs, 5 + 16 + 16 + 2);

        let finer = Limits { resolution: 0.999 * exact.resolution, ..exact };
        let text = message(sweep(&mut fixed, REFERENCE, &bounds, &finer));
        assert!(text.contains("needs 17 halvings, more than 16"), "{}", text);
    }

    /// The least charge as playback searched it before it started from the table: a sweep at twice the
    /// known charge, then halvings and bisection from the widest span there; and the runs it took.
    fn cold(known: f64) -> (Minimum, usize) {
        let mut latch = Latch::default();
        let spans = sweep(&mut latch, 2.0 * known, &bounds(), &limits()).unwrap();
        let widest = spans.iter().max_by(|a, b| a.width().total_cmp(&b.width())).copied().unwrap();
        let found = minimum(&mut latch, 2.0 * known, &widest, &bounds(), &limits()).unwrap();
        (found, latch.runs)
    }

    #[test]
    fn a_search_from_the_known_least_charge_agrees_with_the_cold_search_in_fewer_runs() {
        // a table 1% above the least charge, with its span there
        let known = 1.01 * LEAST;
        let (edges_early, edges_late) = Latch::edges(known).unwrap();
        let span = Span { early: edges_early, late: edges_late };
        let (before, before_runs) = cold(known);
        let mut latch = Latch::default();
        let after = minimum_near(&mut latch, known, &span, 0.025, &bounds(), &limits()).unwrap();
        println!("least charge {:e} C in {} runs from the table, {:e} C in {} runs before", after.charge, latch.runs, before.charge, before_runs);
        assert!(after.charge >= LEAST && after.charge - LEAST <= 0.01 * after.charge, "{:?}", after);
        assert!((after.charge - before.charge).abs() <= 0.01 * before.charge, "{:?} {:?}", after, before);
        assert!(near(after.span, Latch::edges(after.charge).unwrap()));
        assert_eq!(after.runs, latch.runs);
        assert!(2 * latch.runs < before_runs, "{} runs against {}", latch.runs, before_runs);
    }

    #[test]
    fn a_table_too_high_or_too_low_widens_its_bracket_and_finds_the_same_charge() {
        // 30% too high, with the span of that charge, and 30% too low, with the span of the true least charge
        let true_span = |charge: f64| {
            let (early, late) = Latch::edges(charge).unwrap();
            Span { early, late }
        };
        for (known, span) in [(1.3 * LEAST, true_span(1.3 * LEAST)), (0.7 * LEAST, true_span(1.001 * LEAST))] {
            let found = minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &limits()).unwrap();
            assert!(found.charge >= LEAST && found.charge - LEAST <= 0.01 * found.charge, "from {:e} C: {:?}", known, found);
            assert!(found.uncaptured < LEAST && found.charge - found.uncaptured <= 0.01 * found.charge, "{:?}", found);
        }
    }

    #[test]
    fn a_search_from_a_known_charge_one_trial_short_fails() {
        // from 30% too low: the top widens five times before 1.8 times the table is captured, then bisects
        let span = Span { early: LATE - 2.0 * PS, late: LATE - 2.0 * PS };
        let known = 0.7 * LEAST;
        let found = minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &limits()).unwrap();
        let enough = Limits { charge_steps: found.trials, ..limits() };
        assert_eq!(minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &enough).unwrap().charge, found.charge);
        let short = Limits { charge_steps: found.trials - 1, ..limits() };
        let text = message(minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &short));
        assert!(text.contains("charge bracket") && text.contains(&format!("after {} trial charges", found.trials - 1)), "{}", text);

        // the top's widening: captured at its sixth trial, so five trials find none
        let five = Limits { charge_steps: 5, ..limits() };
        let text = message(minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &five));
        assert!(text.contains("no charge up to") && text.contains("in 5 trial charges"), "{}", text);
        let six = Limits { charge_steps: 6, ..limits() };
        let text = message(minimum_near(&mut Latch::default(), known, &span, 0.025, &bounds(), &six));
        assert!(text.contains("charge bracket"), "{}", text);

        // the bottom's widening, from 30% too high: every charge down to the table's over 1.2 is captured
        let high = 1.3 * LEAST;
        let (early, late) = Latch::edges(high).unwrap();
        let four = Limits { charge_steps: 4, ..limits() };
        let text = message(minimum_near(&mut Latch::default(), high, &Span { early, late }, 0.025, &bounds(), &four));
        assert!(text.contains("find no bottom below the known least charge"), "{}", text);
    }

    #[test]
    fn a_known_span_where_nothing_is_captured_or_a_bad_spread_fails() {
        // every charge is captured far before the table's span, which the search never sweeps
        let mut elsewhere = Fixed::new(&[(-250.0 * PS, -240.0 * PS)]);
        let span = Span { early: 30.0 * PS, late: 40.0 * PS };
        let text = message(minimum_near(&mut elsewhere, LEAST, &span, 0.025, &bounds(), &limits()));
        assert!(text.contains("no charge up to") && text.contains("from the span"), "{}", text);
        for spread in [0.0, -0.025, f64::NAN] {
            let text = message(minimum_near(&mut Latch::default(), LEAST, &span, spread, &bounds(), &limits()));
            assert!(text.contains("a spread of"), "{}", text);
        }
    }

    #[test]
    fn the_charge_bisection_one_trial_short_fails() {
        // halving to 10 fC and 5 fC, then six bisections from a 5 fC bracket down to under 1% of 8 fC
        let span = reference_span();
        let enough = Limits { charge_steps: 8, ..limits() };
        let found = minimum(&mut Latch::default(), REFERENCE, &span, &bounds(), &enough).unwrap();
        assert_eq!(found.trials, 8);
        assert!(found.charge - found.uncaptured <= 0.01 * found.charge);

        let short = Limits { charge_steps: 7, ..limits() };
        let text = message(minimum(&mut Latch::default(), REFERENCE, &span, &bounds(), &short));
        assert!(text.contains("charge bracket") && text.contains("after 7 trial charges"), "{}", text);

        // no bottom within the steps
        let halving = Limits { charge_steps: 1, ..limits() };
        let text = message(minimum(&mut Latch::default(), REFERENCE, &span, &bounds(), &halving));
        assert!(text.contains("find no bottom"), "{}", text);
    }

    #[test]
    fn a_scan_one_time_past_its_limit_fails() {
        // only the tenth time from the late end, 9 ps before it, is captured
        let old = Span { early: 0.0, late: 100.0 * PS };
        let spans = [(90.5 * PS, 91.5 * PS)];
        let at = Limits { scan_limit: 10, ..limits() };
        let found = track(&mut Fixed::new(&spans), REFERENCE, &old, &bounds(), &at).unwrap().unwrap();
        assert!(near(found, spans[0]));

        let past = Limits { scan_limit: 9, ..limits() };
        let text = message(track(&mut Fixed::new(&spans), REFERENCE, &old, &bounds(), &past));
        assert!(text.contains("more than 9 strike times"), "{}", text);
    }

    #[test]
    fn a_missing_or_changing_capture_result_fails() {
        let span = reference_span();
        for good in [0, 70] {
            let text = message(sweep(&mut Garbled { runs: 0, good }, REFERENCE, &bounds(), &limits()));
            assert!(text.contains("no value q_judge"), "{}", text);
        }
        for good in [0, 4] {
            let text = message(track(&mut Garbled { runs: 0, good }, 0.5 * REFERENCE, &span, &bounds(), &limits()));
            assert!(text.contains("no value q_judge"), "{}", text);
        }
        let text = message(minimum(&mut Garbled { runs: 0, good: 40 }, REFERENCE, &span, &bounds(), &limits()));
        assert!(text.contains("no value q_judge"), "{}", text);

        // a captured end that reads uncaptured when run again
        let fading = "captured once and then not";
        assert!(message(sweep(&mut Fading::default(), REFERENCE, &bounds(), &limits())).contains(fading));
        assert!(message(track(&mut Fading::default(), 0.5 * REFERENCE, &span, &bounds(), &limits())).contains(fading));
        assert!(message(minimum(&mut Fading::default(), REFERENCE, &span, &bounds(), &limits())).contains(fading));
    }

    #[test]
    fn two_spans_in_one_sweep_add_up_in_either_order() {
        let mut totals = Vec::new();
        for spans in [[(-200.0 * PS, -120.0 * PS), (0.0, 30.0 * PS)], [(-200.0 * PS, -170.0 * PS), (0.0, 80.0 * PS)]] {
            let found = sweep(&mut Fixed::new(&spans), REFERENCE, &bounds(), &limits()).unwrap();
            assert_eq!(found.len(), 2);
            assert!(near(found[0], spans[0]) && near(found[1], spans[1]));
            totals.push(found.iter().map(Span::width).sum::<f64>());
        }
        for total in &totals {
            assert!(*total <= 110.0 * PS && *total > 106.0 * PS);
        }
        assert!((totals[0] - totals[1]).abs() < 4.0 * PS);
    }

    #[test]
    fn windows_do_not_hang_on_the_order_of_charges() {
        let least = least();
        let rising: Vec<f64> = [1.1, 1.5, 2.0, 3.0].iter().map(|multiple| multiple * least.charge).collect();
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        let start = (least.charge, &least.span);
        let up = windows(&mut Latch::default(), &rising, start, &bounds(), &limits()).unwrap();
        let mut down = windows(&mut Latch::default(), &falling, start, &bounds(), &limits()).unwrap();
        down.reverse();
        assert_eq!(up, down);
        for (charge, spans) in &up {
            assert_eq!(spans.len(), 1);
            assert!(near(spans[0], Latch::edges(*charge).unwrap()));
        }
    }

    #[test]
    fn windows_fail_where_a_span_goes_missing() {
        let least = least();
        let start = (least.charge, &least.span);
        let charges: Vec<f64> = [1.1, 1.5, 2.0].iter().map(|multiple| multiple * least.charge).collect();
        let mut gap = Gap { from: 1.4 * least.charge, to: 1.6 * least.charge };
        let text = message(windows(&mut gap, &charges, start, &bounds(), &limits()));
        assert!(text.contains("no span at a charge at or above the minimum"), "{}", text);

        let text = message(windows(&mut Latch::default(), &[0.5 * least.charge], start, &bounds(), &limits()));
        assert!(text.contains("below the minimum"), "{}", text);
    }

    #[test]
    fn a_window_between_two_table_charges_lies_between_theirs() {
        let least = least();
        let start = (least.charge, &least.span);
        let table: Vec<f64> = [1.1, 2.0, 4.0].iter().map(|multiple| multiple * least.charge).collect();
        let found = windows(&mut Latch::default(), &table, start, &bounds(), &limits()).unwrap();
        let between = 3.0 * least.charge;
        let off = windows(&mut Latch::default(), &[between], start, &bounds(), &limits()).unwrap();
        let width = off[0].1[0].width();
        assert!(found[1].1[0].width() < width && width < found[2].1[0].width());
        assert!(near(off[0].1[0], Latch::edges(between).unwrap()));
    }

    #[test]
    fn a_second_span_at_the_largest_charge_fails_and_one_span_passes() {
        // two spans that open at the same charge, 52 and 42 ps: a sweep finds both, 94 ps in all, while
        // tracking from either one alone returns just that span
        let spans = [(-200.0 * PS, -148.0 * PS), (-60.0 * PS, -18.0 * PS)];
        let found = sweep(&mut Fixed::new(&spans), REFERENCE, &bounds(), &limits()).unwrap();
        assert_eq!(found.len(), 2);
        let total: f64 = found.iter().map(Span::width).sum();
        assert!((total - 94.0 * PS).abs() <= 2.0 * PS, "{:e}", total);
        for (start, other) in [(found[0], found[1]), (found[1], found[0])] {
            let tracked = windows(&mut Fixed::new(&spans), &[5.0 * REFERENCE], (REFERENCE, &start), &bounds(), &limits()).unwrap();
            let [(_, kept)] = tracked.as_slice() else { panic!("{:?}", tracked) };
            assert_eq!(kept.len(), 1);
            assert!((kept[0].width() - start.width()).abs() <= 2.0 * PS && (kept[0].width() - other.width()).abs() > 5.0 * PS);
            let text = message(alone(&mut Fixed::new(&spans), 5.0 * REFERENCE, &kept[0], &bounds(), &limits()));
            assert!(text.contains("outside the tracked span") && text.contains("more than one span"), "{}", text);
        }

        // one span passes, and runs only the sweep's times outside it
        let one = [spans[0]];
        let kept = sweep(&mut Fixed::new(&one), REFERENCE, &bounds(), &limits()).unwrap()[0];
        let mut fixed = Fixed::new(&one);
        let runs = alone(&mut fixed, 5.0 * REFERENCE, &kept, &bounds(), &limits()).unwrap();
        assert_eq!(runs, fixed.runs);
        assert!(runs < limits().sweep_steps && runs > limits().sweep_steps - 10, "{}", runs);
    }

    #[test]
    fn a_captured_time_one_resolution_past_the_tracked_edge_fails() {
        // the sweep's 20th time, and a span that reaches it from inside
        let (bounds, limits) = (bounds(), limits());
        let time = bounds.first + (bounds.last - bounds.first) * 19.0 / (limits.sweep_steps - 1) as f64;
        let spans = [(-200.0 * PS, time)];
        let inside = Span { early: -200.0 * PS, late: time - 0.99 * limits.resolution };
        alone(&mut Fixed::new(&spans), REFERENCE, &inside, &bounds, &limits).unwrap();
        let short = Span { early: -200.0 * PS, late: time - 1.01 * limits.resolution };
        assert!(message(alone(&mut Fixed::new(&spans), REFERENCE, &short, &bounds, &limits)).contains("1 strike times"));

        // a garbled capture result fails
        let text = message(alone(&mut Garbled { runs: 0, good: 3 }, REFERENCE, &short, &bounds, &limits));
        assert!(text.contains("no value q_judge"), "{}", text);
    }

    #[test]
    fn the_first_captured_time_is_found_in_order() {
        let fixed = [(10.0 * PS, 12.0 * PS)];
        let times: Vec<f64> = (0..20).map(|step| step as f64 * PS).collect();
        assert_eq!(first_captured(&mut Fixed::new(&fixed), REFERENCE, &times).unwrap(), Some(10.0 * PS));
        let backwards: Vec<f64> = times.iter().rev().copied().collect();
        assert_eq!(first_captured(&mut Fixed::new(&fixed), REFERENCE, &backwards).unwrap(), Some(12.0 * PS));
        assert_eq!(first_captured(&mut Fixed::new(&fixed), REFERENCE, &times[..10]).unwrap(), None);
    }
}
