// A caught SIGINT or SIGTERM, and the lock that keeps one feqcrit a runs folder.

use std::fs::{File, TryLockError};
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, LazyLock};

use signal_hook::consts::{SIGINT, SIGTERM};

use crate::error::{fail, Error, Result};

pub const LOCK: &str = "feqcrit.lock";

static CAUGHT: LazyLock<Arc<AtomicUsize>> = LazyLock::new(|| Arc::new(AtomicUsize::new(0)));

/// From now on SIGINT and SIGTERM only note the signal: the jobs then end their ngspice runs and return.
pub fn catch() -> Result<()> {
    for signal in [SIGINT, SIGTERM] {
        signal_hook::flag::register_usize(signal, Arc::clone(&CAUGHT), signal as usize)
            .map_err(|error| Error(format!("cannot catch signal {}: {}", signal, error)))?;
    }
    Ok(())
}

/// The signal caught, if any.
pub fn caught() -> Option<i32> {
    match CAUGHT.load(Ordering::SeqCst) {
        0 => None,
        signal => Some(signal as i32),
    }
}

pub fn name(signal: i32) -> String {
    match signal {
        SIGINT => "SIGINT".into(),
        SIGTERM => "SIGTERM".into(),
        other => format!("signal {}", other),
    }
}

/// What the jobs fail with once a signal is caught.
pub fn stopped(signal: i32) -> String {
    format!("stopped by {}", name(signal))
}

/// The exit code of a shell command that a signal ended: 130 for SIGINT, 143 for SIGTERM.
pub fn exit_code(signal: i32) -> u8 {
    (128 + signal) as u8
}

/// Hold the runs folder for this process until the file is dropped or the process ends, however it ends.
/// The file itself stays, because removing it would let a third process lock a fresh one beside ours.
pub fn lock(folder: &Path) -> Result<File> {
    std::fs::create_dir_all(folder).map_err(|error| Error(format!("{}: {}", folder.display(), error)))?;
    let path = folder.join(LOCK);
    let file = File::options()
        .create(true)
        .truncate(false)
        .write(true)
        .open(&path)
        .map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
    match file.try_lock() {
        Ok(()) => Ok(file),
        Err(TryLockError::WouldBlock) => fail(format!(
            "another feqcrit is running in {} (it holds {}); wait for it to end, or stop it and run this again",
            folder.display(),
            path.display()
        )),
        Err(TryLockError::Error(error)) => fail(format!("{}: cannot lock: {}", path.display(), error)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_held_folder_is_refused_until_released() {
        let folder = std::env::temp_dir().join(format!("feqcrit-test-lock-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let held = lock(&folder).unwrap();
        let error = lock(&folder).unwrap_err().to_string();
        assert!(error.contains("another feqcrit is running in") && error.contains(&folder.display().to_string()), "{}", error);
        drop(held);
        assert!(lock(&folder).is_ok());
    }

    #[test]
    fn exit_codes_are_the_shell_ones() {
        assert_eq!((exit_code(SIGINT), exit_code(SIGTERM)), (130, 143));
        assert_eq!((name(SIGINT).as_str(), name(SIGTERM).as_str()), ("SIGINT", "SIGTERM"));
    }
}
