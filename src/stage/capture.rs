//! The capture stage: the capture searches of the latches and flops on the driver's load axis, with load
//! points added where the least captured charge or the nominal width misses its midpoint, and the window
//! and capture rows that they give.

use std::collections::{BTreeMap, BTreeSet};

use crate::config::{Config, Corner};
use crate::error::{fail, Error, Result};
use crate::liberty;
use crate::ngspice::{Run, Values};
use crate::set::capture;
use crate::sidecar;
use crate::table;

use super::liberty::timings;
use super::tables::Tables;
use super::{with_mids, Build, CellWork, Captured, Step, Work};

/// Capture searches, each a cell's index, the search, the load and the load beyond the D pin; and what
/// they found.
struct Searches {
    planned: Vec<(usize, capture::Search, f64, f64)>,
    found: Vec<Captured>,
}

impl Searches {
    fn new(planned: Vec<(usize, capture::Search, f64, f64)>) -> Searches {
        Searches { planned, found: Vec::new() }
    }
}

impl Step for Searches {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        for (index, search, load, extra) in &self.planned {
            let kind = if search.ratios.is_empty() { "capture-mid" } else { "capture" };
            let job = build.folder(&work.cells[*index].cell, &format!("{}-d{}-{:.7}", kind, search.data as u8, load * 1e12));
            runs.push(capture::job(&work.cells[*index].cell, &build.cells[build.next], build.corner, search, *load, *extra, build.config.liberty.first_load_pf * 1e-12, build.header, &job)?);
        }
        Ok(runs)
    }

    fn read(&mut self, _build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        self.found.clear();
        for ((index, search, load, _), values) in self.planned.iter().zip(values) {
            let read = capture::read(search, &values).map_err(|error| Error(format!("{} capture with D at {} and {} pF: {}", work.cells[*index].cell.name, search.data as u8, load * 1e12, error)))?;
            self.found.push((*index, search.clone(), *load, read));
        }
        Ok(())
    }
}

/// Run capture searches; None in plan mode.
fn search_all(build: &Build, work: &mut Work, planned: Vec<(usize, capture::Search, f64, f64)>) -> Result<Option<Vec<Captured>>> {
    let mut searches = Searches::new(planned);
    Ok(super::run(build, work, &mut [&mut searches])?.then_some(searches.found))
}

/// The capture searches of every latch and flop, then up to the refinement passes' count of rounds of
/// midpoints, each searched for its least charge and nominal width alone, and the loads added where either
/// misses; none in a build of the critical-charge table alone. False in plan mode.
pub fn run(build: &Build, work: &mut Work) -> Result<bool> {
    if build.tables != Tables::All {
        return Ok(true);
    }
    let (config, corner) = (build.config, build.corner);
    let clocked: Vec<usize> = (0..work.cells.len()).filter(|index| build.cells[*index].latch.is_some() || build.cells[*index].flop.is_some()).collect();
    let mut planned = Vec::new();
    for index in &clocked {
        let (searches, left) = capture_plan(config, corner, &work.cells[*index], &work.cells[build.next], build.sample)?;
        planned.extend(searches.into_iter().map(|(search, load, extra)| (*index, search, load, extra)));
        work.capture_left.extend(left);
    }
    let Some(mut captured) = search_all(build, work, planned)? else { return Ok(false) };

    let mut added: BTreeMap<(usize, bool), Vec<f64>> = BTreeMap::new();
    let mut last_misses: Vec<String> = Vec::new();
    for pass in 0..config.refine.passes {
        let mids = capture_midpoints(&captured, &added, pass == 0);
        if mids.is_empty() {
            break;
        }
        let asked: Vec<(usize, capture::Search, f64, f64)> = mids
            .iter()
            .map(|(index, data, load)| {
                let pin = capture_pin(&work.cells[*index])?;
                let search = capture_search(config, corner, &work.cells[*index], *data, *load, Vec::new())?;
                Ok((*index, search, *load, load - pin))
            })
            .collect::<Result<_>>()?;
        let Some(fresh) = search_all(build, work, asked)? else { return Ok(false) };
        let names: Vec<String> = work.cells.iter().map(|one| one.cell.name.clone()).collect();
        let (new, misses) = capture_refine(config, &captured, &fresh, &added, &names)?;
        last_misses = misses;
        if new.is_empty() {
            break;
        }
        let mut full = Vec::new();
        for (index, data, load) in &new {
            let pin = capture_pin(&work.cells[*index])?;
            let search = capture_search(config, corner, &work.cells[*index], *data, *load, window_ratios(&config.capture.ratios))?;
            full.push((*index, search, *load, load - pin));
            added.entry((*index, *data)).or_default().push(*load);
        }
        let Some(found) = search_all(build, work, full)? else { return Ok(false) };
        captured.extend(found);
    }
    for line in &last_misses {
        eprintln!("capture midpoint still missing after refinement: {}", line);
    }
    captured.sort_by(|a, b| (a.0, a.1.data).cmp(&(b.0, b.1.data)).then(a.2.total_cmp(&b.2)));
    work.captured = captured;
    Ok(true)
}

/// The D pin's capacitance of a latch or flop, the least load of its capture bench.
fn capture_pin(one: &CellWork) -> Result<f64> {
    let cell = &one.cell;
    let data_pin = match (&cell.flop, &cell.latch) {
        (Some(flop), _) => &flop.data_in,
        (None, Some(latch)) => &latch.data_in,
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture bench", cell.name)),
    };
    Ok(table::round(one.pins.mean(data_pin)))
}

/// The capture searches of a latch or flop: each data value and load that the sample keeps, the loads
/// being the driver's Liberty loads above the D pin's capacitance, led by the D pin alone; and the cell,
/// corner and data value of each search that the sample leaves out.
fn capture_plan(config: &Config, corner: &Corner, one: &CellWork, driver: &CellWork, sample: Option<&str>) -> Result<(Vec<(capture::Search, f64, f64)>, Vec<String>)> {
    let cell = &one.cell;
    let pin = capture_pin(one)?;
    let mut loads = vec![pin];
    loads.extend(driver.loads.iter().copied().filter(|load| *load > pin));
    let kept = config.capture_sampled(sample, &cell.name)?;
    let data: Vec<bool> = match &kept {
        Some(kept) => kept.data.iter().map(|value| *value == 1).collect(),
        None => vec![false, true],
    };
    let left = [false, true].iter().filter(|value| !data.contains(value)).map(|value| format!("{}/{}/d{}", cell.name, corner.name, *value as u8)).collect();
    match kept.as_ref().map(|kept| kept.loads.as_str()) {
        Some("ends") if loads.len() > 2 => loads = vec![loads[0], loads[loads.len() - 1]],
        Some("lightest") => loads.truncate(2),
        _ => {}
    }
    let mut planned = Vec::new();
    for value in data {
        for load in &loads {
            let search = capture_search(config, corner, one, value, *load, window_ratios(&config.capture.ratios))?;
            planned.push((search, *load, load - pin));
        }
    }
    Ok((planned, left))
}

/// One capture search of a cell at a data value and load; no ratios search the least captured charge alone.
fn capture_search(config: &Config, corner: &Corner, one: &CellWork, data: bool, load: f64, ratios: Vec<f64>) -> Result<capture::Search> {
    let cell = &one.cell;
    let (data_pin, clock_pin, rising) = match (&cell.flop, &cell.latch) {
        (Some(flop), _) => (flop.data_in.clone(), flop.clock.clone(), true),
        (None, Some(latch)) => (latch.data_in.clone(), latch.enable.clone(), false),
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture bench", cell.name)),
    };

    // the nominal clock-to-Q delay: the slower Q edge at the bench's clock transition and Q load
    let capture = &config.capture;
    let transition = capture.clock_transition_ps * 1e-3;
    let timing = timings(one)?.into_iter().find(|timing| timing.edge).ok_or_else(|| Error(format!("{} has no clock-to-Q arc", cell.name)))?;
    let q_load = config.liberty.first_load_pf;
    let delay = timing.tables[0].bilinear(transition, q_load)?.max(timing.tables[1].bilinear(transition, q_load)?) * 1e-9;
    if !(delay > 0.0) {
        return fail(format!("{}: a clock-to-Q delay of {:e} s", cell.name, delay));
    }
    Ok(capture::Search {
        vdd: corner.vdd,
        data,
        clock: crate::cell::net(&clock_pin),
        data_net: crate::cell::net(&data_pin),
        out: crate::cell::net(&cell.outputs[0]),
        rising,
        flop: cell.flop.is_some(),
        ramp: liberty::ramp(capture.clock_transition_ps * 1e-12),
        delay,
        judge_delays: capture.judge_delays,
        tau_rise: config.strike.tau_rise_ps * 1e-12,
        tau_fall: config.strike.tau_fall_ps * 1e-12,
        start_charge: load * corner.vdd,
        doublings: capture.doublings,
        ratios,
        limits: crate::set::window::Limits::of(capture),
        tmax: 2e-12,
    })
}

/// The load midpoints of each cell and data value to search: every interval in the first pass, then only
/// the intervals next to a load that refinement added.
fn capture_midpoints(captured: &[Captured], added: &BTreeMap<(usize, bool), Vec<f64>>, first: bool) -> Vec<(usize, bool, f64)> {
    let keys: BTreeSet<(usize, bool)> = captured.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    let mut mids = Vec::new();
    for key in keys {
        let mut loads: Vec<f64> = captured.iter().filter(|entry| (entry.0, entry.1.data) == key).map(|entry| entry.2).collect();
        loads.sort_by(f64::total_cmp);
        let points = if first { table::all_midpoints(&loads) } else { table::new_midpoints(&loads, added.get(&key).map(Vec::as_slice).unwrap_or(&[])) };
        mids.extend(points.into_iter().filter(|load| !loads.contains(load)).map(|load| (key.0, key.1, load)));
    }
    mids
}

/// The midpoints that join the capture table: where the least captured charge (the charge bound) or the
/// nominal width (the capture bound), read linearly in load, misses the fresh search by more than half its
/// bound, worst first and within the budget of added points of each cell and data value. Also the misses
/// that the budget left, in words.
#[allow(clippy::type_complexity)]
fn capture_refine(
    config: &Config,
    captured: &[Captured],
    fresh: &[Captured],
    added: &BTreeMap<(usize, bool), Vec<f64>>,
    names: &[String],
) -> Result<(Vec<(usize, bool, f64)>, Vec<String>)> {
    let mut new = Vec::new();
    let mut left = Vec::new();
    let keys: BTreeSet<(usize, bool)> = fresh.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    for key in keys {
        let mut rows: Vec<&Captured> = captured.iter().filter(|entry| (entry.0, entry.1.data) == key).collect();
        rows.sort_by(|a, b| a.2.total_cmp(&b.2));
        let loads: Vec<f64> = rows.iter().map(|entry| entry.2).collect();
        let charges: Vec<f64> = rows.iter().map(|entry| entry.3.least * 1e15).collect();
        let widths: Vec<f64> = rows.iter().map(|entry| entry.3.width * 1e12).collect();
        let mut misses = Vec::new();
        for (_, _, load, found) in fresh.iter().filter(|entry| (entry.0, entry.1.data) == key) {
            let charge = table::miss(table::linear(&loads, &charges, *load)?, found.least * 1e15, config.qcrit.bound_pct, config.qcrit.bound_fc);
            let width = table::miss(table::linear(&loads, &widths, *load)?, found.width * 1e12, config.capture.bound_pct, config.capture.bound_ps);
            misses.push((*load, charge.max(width)));
        }
        let budget = config.refine.added_points.saturating_sub(added.get(&key).map(Vec::len).unwrap_or(0));
        let (_, chosen) = table::refine(&loads, &misses, budget);
        for (load, miss) in misses.iter().filter(|(load, miss)| *miss > 1.0 && !chosen.contains(load)) {
            left.push(format!("{} with D at {} at {:.7} pF, {:.2} of half the bound", names[key.0], key.1 as u8, load * 1e12, miss));
        }
        new.extend(chosen.into_iter().map(|load| (key.0, key.1, load)));
    }
    Ok((new, left))
}

/// Every ratio a capture search strikes: the configured ones, their midpoints in ln(ratio - 1), and the
/// midpoints of each half, so that both refinement passes find their midpoints already struck at every load.
fn window_ratios(base: &[f64]) -> Vec<f64> {
    let first: Vec<f64> = base.windows(2).map(|pair| table::excess_midpoint(pair[0], pair[1])).collect();
    let mut second = Vec::new();
    for (pair, middle) in base.windows(2).zip(&first) {
        second.push(table::excess_midpoint(pair[0], *middle));
        second.push(table::excess_midpoint(*middle, pair[1]));
    }
    with_mids(&with_mids(base, &first), &second)
}

/// The window's ratio axis of each cell and data value: the configured ratios and, in two passes, the
/// midpoints that linear interpolation in ln(ratio - 1) misses by more than half the bound at some load, worst
/// first, at most the budget of added points in all. The second pass looks only at the intervals next to
/// a point that the first added. Every search struck every such midpoint, so the axis is the same at each
/// load.
pub fn window_axes(config: &Config, captured: &[Captured]) -> Result<BTreeMap<(usize, bool), Vec<f64>>> {
    let budget = config.refine.added_points;
    let mut axes = BTreeMap::new();
    let keys: BTreeSet<(usize, bool)> = captured.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    for key in keys {
        let mut axis = config.capture.ratios.clone();
        let mut added: Vec<f64> = Vec::new();
        let mut intervals: Vec<(f64, f64)> = axis.windows(2).map(|pair| (pair[0], pair[1])).collect();
        for _ in 0..2 {
            let mut misses = Vec::new();
            for (_, _, _, found) in captured.iter().filter(|(index, search, _, _)| (*index, search.data) == key) {
                let at = |ratio: f64| -> Result<f64> {
                    found.windows.iter().find(|point| point.ratio == ratio).map(|point| point.window).ok_or_else(|| Error(format!("no window at ratio {}", ratio)))
                };
                for (low, high) in &intervals {
                    let middle = table::excess_midpoint(*low, *high);
                    let interpolated = table::linear_in_excess(&[*low, *high], &[at(*low)?, at(*high)?], middle)?;
                    misses.push((middle, table::miss(interpolated, at(middle)?, config.capture.bound_pct, config.capture.bound_ps * 1e-12)));
                }
            }
            let (refined, new) = table::refine(&axis, &misses, budget - added.len());
            axis = refined;
            added.extend(new.iter().copied());
            intervals = axis.windows(2).filter(|pair| new.contains(&pair[0]) || new.contains(&pair[1])).map(|pair| (pair[0], pair[1])).collect();
        }
        axes.insert(key, axis);
    }
    Ok(axes)
}

pub fn capture_tables(work: &[CellWork], captured: &[Captured], axes: &BTreeMap<(usize, bool), Vec<f64>>) -> (Vec<sidecar::WindowRow>, Vec<sidecar::CaptureRow>) {
    let mut windows = Vec::new();
    let mut nominal = Vec::new();
    for (index, search, load, found) in captured {
        let axis = &axes[&(*index, search.data)];
        let cell = &work[*index].cell.name;
        let loads: Vec<f64> = captured.iter().filter(|other| other.0 == *index && other.1.data == search.data).map(|other| other.2).collect();
        let least = loads.iter().copied().fold(f64::INFINITY, f64::min);
        let largest = loads.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let pair = if *load == least { "min" } else if *load == largest { "max" } else { "middle" };
        nominal.push(sidecar::CaptureRow {
            cell: cell.clone(),
            data: search.data as u8,
            load_pf: load * 1e12,
            pair: pair.into(),
            previous: found.previous.name().into(),
            charge_fc: found.least * 1e15,
            uncaptured_fc: found.uncaptured * 1e15,
            nominal_ps: found.width * 1e12,
            height_v: found.height,
            early_ps: found.early * 1e12,
            late_ps: found.late * 1e12,
            judge_ps: search.judge_delays * search.delay * 1e12,
        });
        for point in found.windows.iter().filter(|point| axis.contains(&point.ratio)) {
            windows.push(sidecar::WindowRow {
                cell: cell.clone(),
                data: search.data as u8,
                load_pf: load * 1e12,
                ratio: point.ratio,
                charge_fc: point.charge * 1e15,
                pw_d_ps: point.width * 1e12,
                height_v: point.height,
                wov_ps: point.window * 1e12,
                spans: point.spans,
                early_ps: point.early * 1e12,
                late_ps: point.late * 1e12,
            });
        }
    }
    (windows, nominal)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two searches of one cell and data value, whose windows follow `window` at every struck ratio.
    fn searched(window: impl Fn(f64, f64) -> f64) -> (Config, Vec<(usize, capture::Search, f64, capture::Found)>) {
        let config = Config::parse(include_str!("../../feqcrit.toml")).unwrap();
        let ratios = window_ratios(&config.capture.ratios);
        let mut captured = Vec::new();
        for load in [2e-15, 8e-15] {
            let search = capture::example(ratios.clone());
            let windows = ratios
                .iter()
                .map(|ratio| capture::WindowPoint { ratio: *ratio, charge: ratio * 20e-15, window: window(*ratio, load), spans: 1, early: -200e-12, late: -50e-12, width: 150e-12, height: 2.6 })
                .collect();
            let found = capture::Found { previous: capture::Previous::Opposite, both: false, least: 20e-15, uncaptured: 19.9e-15, width: 120e-12, height: 2.5, early: -120e-12, late: -110e-12, windows, runs: 300 };
            captured.push((0, search, load, found));
        }
        (config, captured)
    }

    #[test]
    fn window_ratios_hold_both_passes_midpoints() {
        let ratios = window_ratios(&[1.1, 1.5, 2.0, 3.0, 5.0]);
        assert_eq!(ratios.len(), 5 + 4 + 8);
        let middle = table::excess_midpoint(1.1, 1.5);
        assert_eq!(middle, table::round(1.0 + 0.05f64.sqrt()));
        assert!(ratios.contains(&middle) && ratios.contains(&table::excess_midpoint(1.1, middle)) && ratios.contains(&table::excess_midpoint(middle, 1.5)));
    }

    #[test]
    fn the_window_axis_gains_midpoints_in_two_passes_and_no_more_than_the_budget() {
        // straight in ln(ratio - 1): nothing is added
        let (config, captured) = searched(|ratio, load| 100e-12 * (ratio - 1.0).ln() + 1e-9 + 1e-3 * load);
        assert_eq!(window_axes(&config, &captured).unwrap()[&(0, true)], config.capture.ratios);

        // steep near 1.1 at the heavier load only: the first interval's midpoint, then one next to it
        let (config, captured) = searched(|ratio, load| if load > 5e-15 { 300e-12 * ((ratio - 1.09) / 0.01).ln() + 1e-9 } else { 100e-12 * (ratio - 1.0).ln() + 1e-9 });
        let axis = &window_axes(&config, &captured).unwrap()[&(0, true)];
        let middle = table::excess_midpoint(1.1, 1.5);
        assert!(axis.contains(&middle), "{:?}", axis);
        assert!(axis.contains(&table::excess_midpoint(1.1, middle)), "{:?}", axis);
        assert!(axis.len() <= config.capture.ratios.len() + config.refine.added_points, "{:?}", axis);

        // a window missing at a ratio the axis needs fails
        let (config, mut captured) = searched(|ratio, _| 100e-12 * (ratio - 1.0).ln() + 1e-9);
        captured[1].3.windows.retain(|point| point.ratio != middle);
        assert!(window_axes(&config, &captured).unwrap_err().to_string().contains("no window at ratio"));
    }


    /// Searches of one cell and data value at `loads`, each with its least charge (fC) and width (ps).
    fn least(points: &[(f64, f64, f64)]) -> Vec<(usize, capture::Search, f64, capture::Found)> {
        points
            .iter()
            .map(|(load, charge, width)| {
                let found = capture::Found {
                    previous: capture::Previous::Opposite,
                    both: false,
                    least: charge * 1e-15,
                    uncaptured: 0.995 * charge * 1e-15,
                    width: width * 1e-12,
                    height: 2.5,
                    early: -120e-12,
                    late: -110e-12,
                    windows: Vec::new(),
                    runs: 100,
                };
                (0, capture::example(Vec::new()), *load, found)
            })
            .collect()
    }

    #[test]
    fn capture_loads_are_added_where_the_charge_or_the_width_misses_its_midpoint() {
        let config = Config::parse(include_str!("../../feqcrit.toml")).unwrap();
        let names = vec!["flop".to_string()];
        let table = least(&[(2e-15, 22.0, 120.0), (8e-15, 60.0, 200.0), (20e-15, 100.0, 300.0)]);
        assert_eq!(capture_midpoints(&table, &BTreeMap::new(), true).iter().map(|mid| mid.2).collect::<Vec<_>>(), vec![5e-15, 14e-15]);

        // linear at both midpoints: nothing added; half the charge bound (2.5% of the fresh charge) just past
        // at the first, either way: that midpoint added
        let linear = least(&[(5e-15, 41.0, 160.0), (14e-15, 80.0, 250.0)]);
        assert!(capture_refine(&config, &table, &linear, &BTreeMap::new(), &names).unwrap().0.is_empty());
        for (charge, added) in [(41.0 / (1.0 - 0.0249), false), (41.0 / (1.0 - 0.0251), true), (41.0 / (1.0 + 0.0251), true), (41.0 / (1.0 + 0.0249), false)] {
            let fresh = least(&[(5e-15, charge, 160.0), (14e-15, 80.0, 250.0)]);
            let (new, _) = capture_refine(&config, &table, &fresh, &BTreeMap::new(), &names).unwrap();
            assert_eq!(new.iter().map(|point| point.2).collect::<Vec<_>>(), if added { vec![5e-15] } else { vec![] }, "{}", charge);
        }

        // the width misses past half of 5% at the second midpoint only, in either order of the searches
        let mut fresh = least(&[(5e-15, 41.0, 160.0), (14e-15, 80.0, 250.0 / (1.0 - 0.0251))]);
        for _ in 0..2 {
            let (new, _) = capture_refine(&config, &table, &fresh, &BTreeMap::new(), &names).unwrap();
            assert_eq!(new.iter().map(|point| point.2).collect::<Vec<_>>(), vec![14e-15]);
            fresh.reverse();
        }

        // with the budget spent, a miss is left and named
        let spent = BTreeMap::from([((0, true), vec![1e-15, 3e-15, 4e-15])]);
        let (new, left) = capture_refine(&config, &table, &fresh, &spent, &names).unwrap();
        assert!(new.is_empty() && left.len() == 1 && left[0].contains("flop with D at 1 at 0.0140000 pF"), "{:?}", left);

        // the second pass looks only next to the added load
        let mut grown = table.clone();
        grown.extend(least(&[(14e-15, 85.0, 260.0)]));
        let added = BTreeMap::from([((0, true), vec![14e-15])]);
        assert_eq!(capture_midpoints(&grown, &added, false).iter().map(|mid| mid.2).collect::<Vec<_>>(), vec![11e-15, 17e-15]);
    }
}
