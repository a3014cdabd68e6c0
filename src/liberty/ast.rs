//! Generic Liberty syntax tree: groups, simple and complex attributes, borrowed from the text
//! so that parsing the kit's 13 MB file allocates little.

/// One value as written: `"quoted text"` or a bare token such as `table_lookup` or `1.5`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Value<'a> {
    pub text: &'a str,
    pub quoted: bool,
}

/// `name : value ;`
#[derive(Debug, Clone, PartialEq)]
pub struct Simple<'a> {
    pub name: &'a str,
    pub value: Value<'a>,
    /// bytes of source left at the statement's start; see `Ast::line`
    pub tail: usize,
}

/// `name (a, b, ...) ;`
#[derive(Debug, Clone, PartialEq)]
pub struct Complex<'a> {
    pub name: &'a str,
    pub args: Vec<Value<'a>>,
    pub tail: usize,
}

/// `name (args) { ... }`; statements kept per kind, each kind in source order.
#[derive(Debug, Clone, PartialEq)]
pub struct Group<'a> {
    pub name: &'a str,
    pub args: Vec<Value<'a>>,
    pub tail: usize,
    pub simple: Vec<Simple<'a>>,
    pub complex: Vec<Complex<'a>>,
    pub groups: Vec<Group<'a>>,
}

impl<'a> Group<'a> {
    pub fn simple(&self, name: &str) -> Option<&Simple<'a>> {
        self.simple.iter().find(|s| s.name == name)
    }
    pub fn complex(&self, name: &str) -> Option<&Complex<'a>> {
        self.complex.iter().find(|c| c.name == name)
    }
    pub fn complexes<'s>(&'s self, name: &'s str) -> impl Iterator<Item = &'s Complex<'a>> + 's {
        self.complex.iter().filter(move |c| c.name == name)
    }
    pub fn group(&self, name: &str) -> Option<&Group<'a>> {
        self.groups.iter().find(|g| g.name == name)
    }
    pub fn groups_named<'s>(&'s self, name: &'s str) -> impl Iterator<Item = &'s Group<'a>> + 's {
        self.groups.iter().filter(move |g| g.name == name)
    }
    /// First argument, e.g. the cell name in `cell ("x")`.
    pub fn arg0(&self) -> Option<&'a str> {
        self.args.first().map(|v| v.text)
    }
}

/// A parsed file: the root group (normally `library`) and its source for line numbers.
#[derive(Debug, Clone, PartialEq)]
pub struct Ast<'a> {
    pub src: &'a str,
    pub root: Group<'a>,
}

impl Ast<'_> {
    /// 1-based line of a node from its `tail`.
    pub fn line(&self, tail: usize) -> usize {
        line_at(self.src, tail)
    }
}

pub(crate) fn line_at(src: &str, tail: usize) -> usize {
    let off = src.len().saturating_sub(tail);
    src.as_bytes()[..off].iter().filter(|&&b| b == b'\n').count() + 1
}
