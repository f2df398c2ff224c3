pub mod gds;
pub mod spice;

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Files rendered in memory, written only once every one of them is ready.
#[derive(Debug, Default)]
pub struct Output {
    files: Vec<(PathBuf, Vec<u8>)>,
}

impl Output {
    pub fn add(&mut self, path: impl Into<PathBuf>, bytes: Vec<u8>) {
        self.files.push((path.into(), bytes));
    }

    pub fn paths(&self) -> impl Iterator<Item = &Path> {
        self.files.iter().map(|(p, _)| p.as_path())
    }

    /// Writes each file beside its final name and renames them all at the end,
    /// so that a failure leaves no file half written.
    pub fn commit(self) -> Result<()> {
        let mut staged = Vec::new();
        for (path, bytes) in &self.files {
            if let Some(folder) = path.parent() {
                fs::create_dir_all(folder).map_err(|source| Error::Io {
                    path: folder.to_path_buf(),
                    source,
                })?;
            }
            let temporary = path.with_extension("partial");
            if let Err(source) = fs::write(&temporary, bytes) {
                for done in &staged {
                    let _ = fs::remove_file(done);
                }
                let _ = fs::remove_file(&temporary);
                return Err(Error::Io { path: temporary, source });
            }
            staged.push(temporary);
        }
        for ((path, _), temporary) in self.files.iter().zip(&staged) {
            fs::rename(temporary, path).map_err(|source| Error::Io {
                path: path.clone(),
                source,
            })?;
        }
        Ok(())
    }
}
