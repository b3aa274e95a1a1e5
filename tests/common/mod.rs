#![allow(dead_code)]

use std::fs;
use std::path::PathBuf;

/// An empty folder of this name under cargo's folder for test files.
pub fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// The message of a result that must be an error.
pub fn error_of<T>(result: Result<T, impl std::fmt::Display>) -> String {
    match result {
        Ok(_) => panic!("accepted"),
        Err(error) => error.to_string(),
    }
}

pub fn contains_all(message: &str, words: &[&str]) {
    for word in words {
        assert!(message.contains(word), "'{message}' lacks '{word}'");
    }
}

/// The text with one edit, which must apply.
pub fn edited(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "the edit's text '{from}' is not there");
    text.replace(from, to)
}
