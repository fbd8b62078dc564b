# forge::unmet -- placeholder until its package lands.
namespace eval forge::unmet {}
package provide forge::unmet 0.1
